# Timing at one corner

# Load the routed block with one corner's cells
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(SEQUENCER_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

proc slack_of {paths} {
    if {[llength $paths] == 0} {
        return "none"
    }
    return [format "%.4f" [get_property [lindex $paths 0] slack]]
}

puts "corner $::env(CORNER_NAME)"

# Report the worst slacks
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"

# List constraint problems
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Time each output from each clock edge
foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    foreach edge {rise fall} {
        set paths [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay max]
        puts "output $name $edge [slack_of $paths]"
    }
}

# Show the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
