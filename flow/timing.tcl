# Times the routed encoder at one corner, with that corner's Liberty alone loaded, and writes
# its worst slacks to $env(TIMING_OUT).
set results $env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $env(TIMING_LIBERTY)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CONSTRAINTS
if {![check_setup -verbose]} {
    puts stderr "error: check_setup found unconstrained or unclocked parts"
    exit 1
}

# REPORTS
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

set stream [open $env(TIMING_OUT) w]
puts $stream "setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts $stream "hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
close $stream
