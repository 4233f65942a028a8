# ------------------------------------------------------------------------------
# flow_sta.tcl   Slack of the routed control at one corner
# ------------------------------------------------------------------------------

# Only this corner's Liberty is read, so no other corner's delays can mix in.
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The routed clock net, clock gate included, sets the latency.
set_propagated_clock [all_clocks]

# outputs that must be timed
set names {}
foreach port [all_outputs] {
    lappend names [get_full_name $port]
}
puts "outputs: [lsort $names]"

# every endpoint
check_setup -verbose
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4

# worst paths
report_checks -path_delay max -digits 4 -fields {slew cap input_pins}
report_checks -path_delay min -digits 4 -fields {slew cap input_pins}
