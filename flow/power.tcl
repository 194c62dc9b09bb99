# Power of the routed encoder at one corner, with the activity in $env(POWER_ACTIVITY), written
# to $env(POWER_OUT) by group.
set results $env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $env(POWER_LIBERTY)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
source $env(POWER_ACTIVITY)

report_power -digits 6

# Each group is internal, switching, leakage and total, in the order of report_power.
set groups [sta::design_power [sta::cmd_scene]]
set stream [open $env(POWER_OUT) w]
foreach {name index} {total_w 0 sequential_w 1 combinational_w 2 clock_w 3} {
    puts $stream "$name [lindex $groups [expr {4 * $index + 3}]]"
}
close $stream
