# SLOW AND FAST CORNERS
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

# ROUTED LAYOUT
# The flow extracts one set of parasitics (OpenRCX, nominal rules), and both corners read it.
read_db $::env(ENCODER_RESULTS)/6_final.odb
read_spef -corner slow $::env(ENCODER_RESULTS)/6_final.spef
read_spef -corner fast $::env(ENCODER_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
