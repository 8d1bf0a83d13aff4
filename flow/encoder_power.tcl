# TYPICAL CORNER
# The flow loads only its slow and fast Liberty, so power is taken here with the typical
# library (sky130_fd_sc_hd__tt_025C_1v80) and OpenSTA's default input activity.
read_liberty $::env(TYPICAL_LIB_FILE)
read_db $::env(ENCODER_RESULTS)/6_final.odb
read_spef $::env(ENCODER_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# POWER
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "power_mw = [format %.5f [expr {$total * 1e3}]]"
