# Cuylo logic corner reports

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load the routed logic at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
puts "corner $corner"

if {$corner eq "typical"} {
    # Clock fb at 50 MHz, its rate in lock at 800 MHz
    create_clock -name fb -period 20.0 [get_ports fb]
    set_propagated_clock [all_clocks]

    # Report power at OpenSTA's own input activity, stated explicitly
    set_power_activity -input -activity 0.1 -duty 0.5
    report_power -digits 6
} else {
    # Report the worst slack and the worst paths
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_tns -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
    report_checks -path_delay min -group_path_count 1 -digits 3
}
