# ORFS configuration of zt_trim on sky130hd
export DESIGN_NAME = zt_trim
export DESIGN_NICKNAME = zt_trim
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(ZANTANK_ROOT)/rtl/zt_trim.sv
export SDC_FILE = $(ZANTANK_ROOT)/flow/zt_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# both timing corners of the kit's sky130hd, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# a small block, and the machine is shared
export NUM_CORES ?= 2

# The SDC is read again once the tree is built, with the counter clock (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ZANTANK_ROOT)/flow/post_cts.tcl
export ZANTANK_SDC = $(SDC_FILE)
