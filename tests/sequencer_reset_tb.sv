// Reset test of rtl/sequencer.sv at N = 1 and 128 (Icarus Verilog): no output is x or z at any clock edge
// after RST_N is first asserted. Prints `unknown_outputs` for the `sequencer` command bench.
`timescale 1ns / 1ps
module sequencer_reset_tb;
    localparam real HALF = 250.0;
    logic clk = 0, rst_n = 1, range_in = 0, sp = 0, ready = 0;
    logic [7:0] tint = 8'd0;
    wire [13:0]  outputs;         // N = 1, the slice: BOOST, then SEL on top
    wire [140:0] outputs_column;  // N = 128
    sequencer dut (
        .CLK(clk), .RST_N(rst_n), .RANGE(range_in), .SP(sp), .READY(ready), .TINT(tint),
        .RST1(outputs[0]), .RST2(outputs[1]), .SWITCH1(outputs[2]), .SWITCH2(outputs[3]),
        .SWITCH3(outputs[4]), .SWITCH4(outputs[5]), .VSH1(outputs[6]), .VSH2(outputs[7]),
        .SW(outputs[8]), .CR(outputs[9]), .CT(outputs[10]), .FVAL(outputs[11]), .BOOST(outputs[12]),
        .SEL(outputs[13])
    );
    sequencer #(.N(128)) dut_column (
        .CLK(clk), .RST_N(rst_n), .RANGE(range_in), .SP(sp), .READY(ready), .TINT(tint),
        .RST1(outputs_column[0]), .RST2(outputs_column[1]), .SWITCH1(outputs_column[2]),
        .SWITCH2(outputs_column[3]), .SWITCH3(outputs_column[4]), .SWITCH4(outputs_column[5]),
        .VSH1(outputs_column[6]), .VSH2(outputs_column[7]), .SW(outputs_column[8]), .CR(outputs_column[9]),
        .CT(outputs_column[10]), .FVAL(outputs_column[11]), .BOOST(outputs_column[12]),
        .SEL(outputs_column[140:13])
    );
    always #(HALF) clk = ~clk;

    // Count edges from the first assertion
    bit armed = 0;
    int edges = 0, unknown = 0;
    always @(negedge rst_n) armed = 1;

    // Outputs settle within the edge's time step; look 1 ns later
    always @(clk) if (armed) begin
        string edge_name;
        edge_name = clk ? "rising" : "falling";
        #1;
        edges++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 20)
                $display("unknown output after the %s edge at %0.1f ns: %b", edge_name, $realtime - 1, outputs);
        end
        if ($isunknown(outputs_column)) begin
            unknown++;
            if (unknown <= 20)
                $display("unknown output of N = 128 after the %s edge at %0.1f ns: %b", edge_name, $realtime - 1,
                         outputs_column);
        end
    end

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // A run that never raised every output has not exercised them: the test then exits non-zero. At N = 128
    // a slot outlasts most runs, so its outputs count over the whole test.
    logic [13:0]  seen_high = '0;
    logic [140:0] seen_high_column = '0;
    int idle_runs = 0;
    always @(clk) if (armed) begin
        seen_high |= outputs;
        seen_high_column |= outputs_column;
    end
    task automatic running_clocks(input int n, input string what);
        seen_high = '0;
        clocks(n);
        if (seen_high !== '1) begin
            idle_runs++;
            $display("reset test: %s: outputs %b never went high", what, ~seen_high);
        end
    endtask

    initial begin
        // Unknown until the first assertion, between clock edges
        #(1.5 * HALF) rst_n = 0;
        clocks(3);

        // Released with SP and READY low, then each in turn
        #100 rst_n = 1;
        clocks(20);
        sp = 1;
        clocks(20);
        sp = 0;
        ready = 1;
        clocks(20);

        // High range at TINT = 0 (acts as 2), then two frames at TINT = 255
        sp = 1;
        range_in = 1;
        running_clocks(80, "wake at TINT = 0");
        #37 tint = 8'd255;
        running_clocks(2200, "TINT = 255");

        // RANGE and TINT changed mid-frame
        range_in = 0;
        tint = 8'd3;
        running_clocks(1100, "low range at TINT = 3");

        // RST_N asserted at a clock edge, then between edges mid-frame
        tint = 8'd1;
        clocks(30);
        rst_n = 0;
        clocks(2);
        rst_n = 1;
        running_clocks(80, "reset at a clock edge");
        #(HALF / 2) rst_n = 0;
        #(HALF) rst_n = 1;
        running_clocks(80, "reset between edges");
        tint = 8'd254;
        range_in = 1;
        running_clocks(1100, "high range at TINT = 254");

        // Standby and READY low mid-frame, then wake
        #(HALF / 3) sp = 0;
        clocks(10);
        sp = 1;
        clocks(70);
        #90 ready = 0;
        clocks(10);
        ready = 1;
        tint = 8'd2;
        clocks(100);

        // Reset held through clock edges while SP and READY fall, then released first
        rst_n = 0;
        sp = 0;
        ready = 0;
        clocks(5);
        rst_n = 1;
        clocks(5);
        sp = 1;
        ready = 1;
        running_clocks(80, "wake after reset and standby");

        if (seen_high_column !== '1) begin
            idle_runs++;
            $display("reset test: N = 128: outputs %b never went high", ~seen_high_column);
        end

        $display("reset_edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown);
        if (idle_runs > 0)
            $fatal(1, "%0d runs left some output low throughout", idle_runs);
        $finish;
    end
endmodule
