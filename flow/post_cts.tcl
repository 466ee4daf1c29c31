# Timing repair on the built tree, with the port budgets measured from it
source $::env(PROJECT_ROOT)/flow/stage.tcl
set ::clock_tree_built 1

# The port delays are removed first: those read again have a reference pin and would stand beside them
unset_input_delay -clock clk [all_inputs -no_clocks]
unset_output_delay -clock clk [all_outputs]
unset_output_delay -clock clk -clock_fall [all_outputs]
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
