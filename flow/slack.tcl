# dufband control logic slack at one Liberty corner
#
# Run by flow/run_flow.sh in OpenSTA with one corner's Liberty loaded. It reads
# the routed netlist, its extracted parasitics and the flow's constraints,
# which derate every delay by 5 %, and prints the worst setup and hold slack.

# check the inputs
foreach name {CTRL_CORNER CTRL_LIB CTRL_NETLIST CTRL_SPEF CTRL_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ctrl_flow: $name is not set"
        exit 1
    }
    if {$name ne "CTRL_CORNER" && ![file exists $::env($name)]} {
        puts "ctrl_flow: $::env($name) is missing"
        exit 1
    }
}
set corner $::env(CTRL_CORNER)

# load one corner and the routed design
read_liberty $::env(CTRL_LIB)
read_verilog $::env(CTRL_NETLIST)
link_design dufband_ctrl
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# refuse an output that no constrained path reaches
foreach port [get_ports -quiet [all_outputs]] {
    if {[llength [find_timing_paths -to $port -path_delay max]] == 0} {
        puts "ctrl_flow: $corner: no constrained path to [get_full_name $port]"
        exit 1
    }
}

# report the worst paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# list slew, load and fanout violators in the log
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the worst slack of each check
# worst_slack_cmd gives seconds; format_time takes them to the Liberty's ns.
set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
foreach {check value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "ctrl_flow: $corner: no $check slack"
        exit 1
    }
}
puts [format "ctrl_flow: %s setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
puts [format "worst_slack_ns = %.4f" [expr {min($setup, $hold)}]]
exit 0
