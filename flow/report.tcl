# slacks of the routed block at slow and fast, leakage at fast and at 100 C
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
define_corners slow fast hot
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_liberty -corner hot $::env(HOT_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# one extraction at the nominal rules serves every corner
foreach corner {slow fast hot} {
    read_spef -corner $corner $results/6_final.spef
}

# slacks come in seconds
foreach corner {slow fast} {
    puts "setup $corner = [expr {1e9 * [sta::worst_slack_scene $corner max]}]"
    puts "hold $corner = [expr {1e9 * [sta::worst_slack_scene $corner min]}]"
}
foreach corner {fast hot} {
    puts "power $corner"
    report_power -corner $corner
}
