# Sequencer constraints: 2 MHz clock, outputs launched on both edges
create_clock -name clk -period 500 [get_ports CLK]

# Derates of the sign-off, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Outside: a buf_4 drives every input, and each output drives the input of its line driver at the column's
# foot (20 fF with its wire)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the registers' mean clock arrival, so they hold once the tree is built (the flow
# sources this file again after clock tree synthesis, with ::clock_tree_built set)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]

# Inputs: the outside takes 100 ns after the rising edge and holds to the edge. RANGE, SP and READY meet
# their synchronisers and RST_N is released into a hold state, so this is a bound, not a protocol.
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0 $inputs

# Outputs, SEL[127:0] among them, change on both edges: each must be valid 25 ns after the edge that
# launches it, that is 225 ns ahead of the other edge. The falling-edge flops make real half-cycle paths,
# so there is no exception.
set_output_delay {*}$outside -max 225 [all_outputs]
set_output_delay {*}$outside -max 225 -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0 -add_delay [all_outputs]
set_output_delay {*}$outside -min 0 -clock_fall -add_delay [all_outputs]
