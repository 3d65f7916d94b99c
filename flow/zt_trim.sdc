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
  set prescaler [get_pins -of_objects [get_nets {prescale[1]}] -filter "direction == output"]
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

# The reference and DIV4 are asynchronous. The window gate crosses through a
# two-flop synchroniser and the count is read 4 reference cycles after the
# window shuts, so each crossing keeps a data-path bound and no hold check.
set div4_clocks [get_clocks -quiet {div4 count_clock}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to $div4_clocks $div4_period
set_max_delay -ignore_clock_latency -from $div4_clocks -to [get_clocks clk_ref] $ref_period
set_false_path -hold -from [get_clocks clk_ref] -to $div4_clocks
set_false_path -hold -from $div4_clocks -to [get_clocks clk_ref]

# 5% derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
