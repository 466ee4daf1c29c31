# Timing of the routed sequencer at the slow and fast corners, on the flow's extraction, and its antennas
set results $::env(RESULTS_DIR)
set report $::env(FLOW_REPORT)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# One extraction serves both corners; the SPEF is read again after the SDC's loads
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }

# Every endpoint constrained, no loop: check_setup reports nothing
file delete $report
check_setup -verbose > $report.check_setup
if {[file size $report.check_setup] > 0} {
    error "check_setup found unconstrained or broken timing ($report.check_setup)"
}

# Paths for the record
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -group_path_count 3 -fields {slew capacitance} -digits 3 >> $report.paths
    report_checks -scenes $corner -path_delay min -group_path_count 3 -fields {slew capacitance} -digits 3 >> $report.paths
}

# Figures, one line each, read by flow/figures.py
set out [open $report w]
foreach corner {slow fast} {
    puts $out "setup_slack_ns $corner [format %.3f [worst_slack -max -corner $corner]]"
    puts $out "hold_slack_ns $corner [format %.3f [worst_slack -min -corner $corner]]"
}
puts $out "antenna_nets [check_antennas -report_file $report.antennas]"
close $out
