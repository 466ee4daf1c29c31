// Bench glue, not product RTL: packs the sequencer's ports into one input and one output vector for
// ngspice's d_cosim (Icarus). Bit order: din = {READY, TINT[7:0], SP, RANGE, RST_N, CLK};
// dout = {SEL[N-1:0], BOOST, FVAL, CT, CR, SW, VSH2, VSH1, SWITCH4, SWITCH3, SWITCH2, SWITCH1, RST2, RST1}.
`timescale 1ns / 1ps
module sequencer_cosim #(
    parameter int N = 1
) (
    input  wire [12:0]   din,
    output wire [12+N:0]   dout
);
    sequencer #(.N(N)) u_seq (
        .CLK(din[0]), .RST_N(din[1]), .RANGE(din[2]), .SP(din[3]), .READY(din[12]), .TINT(din[11:4]),
        .RST1(dout[0]), .RST2(dout[1]), .SWITCH1(dout[2]), .SWITCH2(dout[3]), .SWITCH3(dout[4]),
        .SWITCH4(dout[5]), .VSH1(dout[6]), .VSH2(dout[7]), .SW(dout[8]), .CR(dout[9]), .CT(dout[10]),
        .FVAL(dout[11]), .BOOST(dout[12]), .SEL(dout[12+N:13])
    );
endmodule
