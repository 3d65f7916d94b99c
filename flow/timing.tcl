# worst slack of the routed zt_trim at one corner, from ZANTANK_ODB, _LIB, _RCX and _SDC
read_liberty $::env(ZANTANK_LIB)
read_db $::env(ZANTANK_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ZANTANK_RCX)

set ::clock_tree_built 1
source $::env(ZANTANK_SDC)
set_propagated_clock [all_clocks]

# Unclocked registers, unconstrained endpoints or loops would leave paths out of
# the slack, so any finding stops the run.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
  puts $findings
  error "check_setup reports problems"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
