# Routed timing and violations of the channel control

# Load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(NEPRAMP_SDC)
set_propagated_clock [all_clocks]

# Report each corner, then the worst
set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# Count nets that break the antenna rule
set antenna_nets [check_antennas]

puts [format "sta_setup_slack_ns = %.3f" $setup_worst]
puts [format "sta_hold_slack_ns = %.3f" $hold_worst]
puts "sta_antenna_nets = $antenna_nets"
