// Bench glue, not product RTL: the sequencer at N = 2 to 128 for ngspice's d_cosim (Icarus) in the column
// bench (benches/column.py). ngspice's Icarus link passes at most 32 bits a port, so the row selects leave
// in four ports of 32 bits, SEL[127:96] to SEL[31:0], those at N and above held low. Bit order:
// din = {READY, TINT[7:0], SP, RANGE, RST_N, CLK};
// dout = {BOOST, FVAL, CT, CR, SW, VSH2, VSH1, SWITCH4, SWITCH3, SWITCH2, SWITCH1, RST2, RST1}.
`timescale 1ns / 1ps
module sequencer_cosim_column #(
    parameter int N = 128
) (
    input  wire [12:0] din,
    output wire [12:0] dout,
    output wire [31:0] sel3,
    output wire [31:0] sel2,
    output wire [31:0] sel1,
    output wire [31:0] sel0
);
    if (N < 2 || N > 128) begin : n_out_of_range
        $error("sequencer_cosim_column: N must be 2 to 128");
    end
    wire [127:0] sel;
    sequencer #(.N(N)) u_seq (
        .CLK(din[0]), .RST_N(din[1]), .RANGE(din[2]), .SP(din[3]), .READY(din[12]), .TINT(din[11:4]),
        .RST1(dout[0]), .RST2(dout[1]), .SWITCH1(dout[2]), .SWITCH2(dout[3]), .SWITCH3(dout[4]),
        .SWITCH4(dout[5]), .VSH1(dout[6]), .VSH2(dout[7]), .SW(dout[8]), .CR(dout[9]), .CT(dout[10]),
        .FVAL(dout[11]), .BOOST(dout[12]), .SEL(sel[N-1:0])
    );
    if (N < 128) begin : unused_rows
        assign sel[127:N] = '0;
    end
    assign {sel3, sel2, sel1, sel0} = sel;
endmodule
