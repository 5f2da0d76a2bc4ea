# Routed timing at one corner

set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# The SDC picks its reference register from the routed clock tree, so the parasitics are read
# before it. They are read again after it, because a port load set after the SPEF is not timed
# until then.
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Ports without a timed path, each side
set untimed 0
foreach {ports direction} [list [all_inputs -no_clocks] -from [all_outputs] -to] {
    foreach port $ports {
        foreach side {max min} {
            if {![llength [find_timing_paths $direction $port -path_delay $side]]} {
                puts "untimed [get_full_name $port] $side"
                incr untimed
            }
        }
    }
}

# Figures
puts "corner $corner"
puts "untimed_ports $untimed"
puts "period_ns [get_property [get_clocks clk] period]"
puts "worst_setup_ns [worst_slack -max]"
puts "worst_hold_ns [worst_slack -min]"
