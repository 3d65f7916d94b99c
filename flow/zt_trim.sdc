# zt_trim constraints
current_design zt_trim

set ref_period 31.25
set div4_period 1.333

# clocks
create_clock -name clk_ref -period $ref_period [get_ports CLK_REF]
create_clock -name div4 -period $div4_period [get_ports DIV4]

# The counter clock is created only once the tree is built, because the tree builder
# crashes on a generated clock at a register's own output. Until then the counter's
# clock net is buffered as an ordinary net.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set prescaler [get_pins -of_objects [get_nets -quiet {prescale[1]}] -filter "direction == output"]
  if {[llength $prescaler] != 1} {
    error "zt_trim.sdc: no single driver of prescale\[1\] for the counter clock"
  }
  create_generated_clock -name count_clock -source [get_ports DIV4] -divide_by 4 $prescaler
}

# ports
set inputs [get_ports {RST_N START}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 6.0 $inputs
set_input_delay -clock clk_ref -min 0.0 $inputs
set_output_delay -clock clk_ref -max 6.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# The reference and DIV4 are asynchronous, so each crossing keeps a data-path bound and
# no hold check. The gate into the synchroniser gets one DIV4 period. The counter's clear
# and the counter's bus move only while the counter's clock is stopped, at least a
# reference cycle away from any edge that uses them, so they get one reference period.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div4] $div4_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div4]
if {[llength [get_clocks -quiet count_clock]]} {
  set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks count_clock] $ref_period
  set_max_delay -ignore_clock_latency -from [get_clocks count_clock] -to [get_clocks clk_ref] $ref_period
  set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks count_clock]
  set_false_path -hold -from [get_clocks count_clock] -to [get_clocks clk_ref]
}

# 5% derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
