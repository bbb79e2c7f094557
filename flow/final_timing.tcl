# Routed timing at one corner, loaded alone as sign-off loads it

foreach name {TIMING_CORNER TIMING_LIBS TIMING_RESULTS TIMING_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "final_timing: $name is not set"
        exit 1
    }
}
set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC sets the loads and the 5 % derate itself. Read the parasitics again
# after it, because a load set after read_spef is timed wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Slack
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach {kind value} [list setup $setup hold $hold] {
    if {abs($value) > 1e6} {
        puts stderr "final_timing: no constrained $kind path at $corner"
        exit 1
    }
}
puts [format "timing %s setup_slack_ns %.4f" $corner $setup]
puts [format "timing %s hold_slack_ns %.4f" $corner $hold]

# Antennas on the final layout
set antenna_nets [check_antennas]
puts "timing $corner antenna_nets $antenna_nets"
