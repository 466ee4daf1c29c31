// Testbench of rtl/sequencer.sv at N = 1, 4 and 128 (Icarus Verilog); prints seq_checks and seq_failures.
`timescale 1ns / 1ps

// One sequencer and the checks on its outputs, taken 1 ns after every clock edge (half cycle hc)
module sequencer_check #(
    parameter int    N           = 1,
    parameter int    WAKE_CYCLES = 6,
    parameter string NAME        = ""
) (
    input wire       clk, rst_n, range_in, sp, ready,
    input wire [7:0] tint
);
    localparam real HALF = 250.0;
    wire rst1, rst2, vsh1, vsh2, sw, cr, ct, fval, boost;
    wire [3:0]   pix;          // SWITCH4 .. SWITCH1
    wire [N-1:0] sel;
    sequencer #(.N(N), .WAKE_CYCLES(WAKE_CYCLES)) dut (
        .CLK(clk), .RST_N(rst_n), .RANGE(range_in), .SP(sp), .READY(ready), .TINT(tint),
        .RST1(rst1), .RST2(rst2), .SWITCH1(pix[0]), .SWITCH2(pix[1]), .SWITCH3(pix[2]), .SWITCH4(pix[3]),
        .VSH1(vsh1), .VSH2(vsh2), .SW(sw), .CR(cr), .CT(ct), .FVAL(fval), .BOOST(boost), .SEL(sel)
    );

    int checks = 0, failures = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("seq_fail at %0.1f ns, N = %0d (%s): %s", $realtime, N, NAME, what);
        end
    endtask

    // The schedule in half cycles for a TINT t
    function automatic int integration(input int t);
        return 2 * (t < 2 ? 2 : t);
    endfunction
    // reads before the join: those that the integration cannot hold after it
    function automatic int reads_before(input int t);
        return N > (integration(t) - 1) / 4 ? N - (integration(t) - 1) / 4 : 0;
    endfunction
    function automatic int join_half(input int t);
        return 4 + 4 * reads_before(t);
    endfunction
    function automatic int slot_length(input int t);
        return join_half(t) + integration(t);
    endfunction
    // h of read r's CR: two half cycles later once the join has passed
    function automatic int read_start(input int r, input int t);
        return 3 + 4 * r + (r >= reads_before(t) ? 2 : 0);
    endfunction

    // Full hold: reset and dump, CR on, nothing sampled, read or valid
    function automatic bit held();
        return rst1 && rst2 && boost && cr && !ct && pix == 0 && !vsh1 && !vsh2 && sel == 0 && !fval;
    endfunction

    // TINT and RANGE 1 ns before and after every edge, for the latch checks
    logic [7:0] tint_pre;
    logic       range_pre;
    initial begin
        #(HALF - 1);
        forever begin
            tint_pre  = tint;
            range_pre = range_in;
            #(HALF);
        end
    end
    logic [7:0] tint_before[16], tint_after[16];
    logic       range_before[16], range_after[16];
    bit         rising[16];

    // State of the checks
    int hc = 0, last_bad = 0;
    bit quiet;                                   // RST_N, SP and READY high for the last four clocks
    logic rst1_q = 0, rst2_q = 0, vsh1_q = 0, vsh2_q = 0, ct_q = 0, cr_q = 0, fval_q = 0, boost_q = 0;
    logic [3:0]   pix_q = 0;
    logic [N-1:0] sel_q = 0;
    int last_rise = -1, last_fall = -1, rst2_changed = -1, low_before = 0, high_before = 0;
    int rise_tint[2], rise_range[2];             // latch candidates if the last RST1 rise starts a frame
    int frame_tint[2], frame_range[2];           // those of the frame whose pixel 1 joined last
    int join_at[4];
    int last_sample = -1, last_pixel = 0, samples = 0, joins = 0;
    int first_integration = 0, first_rst2 = 0;
    int read_phase = -1, read_index = 0, next_read = 0, last_join = -1, boost_halves = 0;

    // A measured length against the frame's TINT (either latch candidate)
    function automatic bit integration_fits(input int got);
        return got == integration(frame_tint[0]) || got == integration(frame_tint[1]);
    endfunction
    function automatic bit slot_fits(input int got);
        return got == slot_length(frame_tint[0]) || got == slot_length(frame_tint[1]);
    endfunction
    function automatic bit join_fits(input int got);
        return got == join_half(frame_tint[0]) || got == join_half(frame_tint[1]);
    endfunction

    always @(clk) begin
        int e, pixel, sel_index;
        bit sample, rise, fall;
        logic [3:0] joined, left;
        logic [N-1:0] own;
        #1;
        hc++;
        rising[hc & 15]       = clk;
        tint_before[hc & 15]  = tint_pre;
        tint_after[hc & 15]   = tint;
        range_before[hc & 15] = range_pre;
        range_after[hc & 15]  = range_in;
        if (!(rst_n && sp && ready))
            last_bad = hc;
        quiet  = hc - last_bad > 8;
        sample = (vsh1_q && !vsh1) || (vsh2_q && !vsh2);
        rise   = rst1 && !rst1_q;
        fall   = !rst1 && rst1_q;
        joined = pix & ~pix_q;
        left   = pix_q & ~pix;
        pixel  = pix[0] ? 1 : pix[1] ? 2 : pix[2] ? 3 : pix[3] ? 4 : 0;
        sel_index = -1;
        if (sel != sel_q)
            for (int r = 0; r < N; r++)
                if (sel[r]) sel_index = r;

        // Every half cycle
        check($countones(pix) <= 1, "two pixels on INT at once");
        check($countones(sel) <= 1, "two SEL lines high at once");
        check(!rst1 || rst2, "RST1 closed while RST2 is open");
        check(!(rise || (rst1 && rst1_q && hc - last_rise == 1)) || boost,
              "the boost is off in the reset's first two half cycles");
        check(!boost || pix == 0 || joined != 0, "the boost on while a pixel integrates past its join");
        if (quiet && dut.run && fall)
            check(boost, "the boost is off as RST1 opens");
        if (quiet && dut.run && boost && !boost_q)
            check(rise || fall, "the boost starts neither as RST1 closes nor as it opens");
        if (quiet && dut.run && boost_q && !boost) begin
            check(last_join == hc - 1 || (rst1 && hc - last_rise == 2),
                  "the boost ends neither half a cycle after the join nor two after the reset starts");
            check(cr || next_read == N, "the boost does not end on a CR");
        end
        if (boost)
            boost_halves++;
        check(!vsh1 || pix[0] || pix[2], "VSH1 tracks with neither pixel 1 nor 3 on INT");
        check(!vsh2 || pix[1] || pix[3], "VSH2 tracks with neither pixel 2 nor 4 on INT");
        if (left != 0)
            check(rst1, "a pixel leaves INT while RST1 is open");
        if (fval_q && !fval)
            check(hc - last_bad <= 8, "FVAL falls outside a hold");
        if (rst2 != rst2_q)
            rst2_changed = hc;

        // RST1 edges; a rise may start a frame, whose TINT and RANGE were latched at the rising edge one
        // clock before the rise (1.5 clocks when it rises on a falling edge), RANGE two clocks earlier
        // through its synchroniser
        if (rise) begin
            e = rising[hc & 15] ? hc - 2 : hc - 3;
            rise_tint[0]  = tint_before[e & 15];
            rise_tint[1]  = tint_after[e & 15];
            rise_range[0] = range_before[(e - 4) & 15];
            rise_range[1] = range_after[(e - 4) & 15];
            low_before    = hc - last_fall;
            high_before   = last_fall - last_rise;
            if (quiet && last_sample > last_rise)
                check(hc - last_sample == 1, "RST1 does not close half a cycle after the sample (R2)");
            if (quiet && last_sample > last_rise)
                check(pix == 0, "the sampled pixel does not leave INT as RST1 closes");
            last_rise = hc;
        end
        if (fall)
            last_fall = hc;

        if (!(rst_n && sp && ready)) begin
            samples    = 0;
            joins      = 0;
            read_phase = -1;
            next_read  = 0;
        end

        // A sample: R2, the integration time, the slot, the pixel order and the range (R8)
        if (quiet && sample) begin
            check(!rst1, "a sample while RST1 is closed");
            check(pixel != 0, "a sample with no pixel on INT");
            check((pixel % 2 == 1) ? vsh1_q && !vsh1 : vsh2_q && !vsh2,
                  "a sample on the other pixel pair's capacitor");
            check(pixel == (samples == 0 ? 1 : last_pixel % 4 + 1), "pixels sampled out of order");
            check(next_read == N, "a slot without all of its reads");
            if (pixel != 0) begin
                check(joins > 0 && integration_fits(hc - join_at[pixel - 1]),
                      "integration is not 2 x TINT half cycles of the frame's latch");
                check(rst2_changed < join_at[pixel - 1], "RST2 changes during an integration (R8)");
                check(rst2 == frame_range[0] || rst2 == frame_range[1],
                      "RST2 through integration is not the frame's latched RANGE (R8)");
                if (pixel == 1) begin
                    first_integration = hc - join_at[0];
                    first_rst2        = rst2;
                end else if (joins >= 4) begin
                    check(hc - join_at[pixel - 1] == first_integration,
                          "pixels of one frame integrate for different times");
                    check(rst2 == first_rst2, "RST2 changes within a frame (R8)");
                end
            end
            if (samples > 0) begin
                check(slot_fits(hc - last_sample), "a slot of the wrong length");
                check(boost_halves == 4, "the boost is not on for four half cycles of a slot");
            end
            boost_halves = 0;
            last_sample = hc;
            last_pixel  = pixel;
            samples++;
            next_read = 0;
        end

        // A join: RST1 opened exactly half a cycle before, the pixel follows the sampled one, it tracks
        if (quiet && joined != 0) begin
            if (pixel == 1) begin
                frame_tint[0]  = rise_tint[0];
                frame_tint[1]  = rise_tint[1];
                frame_range[0] = rise_range[0];
                frame_range[1] = rise_range[1];
            end
            check(dut.run, "a pixel joins INT in the wake count");
            check(!rst1 && last_fall == hc - 1, "a pixel does not join INT half a cycle after RST1 opens (R2)");
            check(pix_q == 0, "a pixel joins INT straight from another");
            check(pixel == (samples == 0 ? 1 : last_pixel % 4 + 1), "pixels join INT out of order");
            check((pixel % 2 == 1) ? vsh1 && !vsh1_q && !vsh2 : vsh2 && !vsh2_q && !vsh1,
                  "the joining pixel's capacitor does not start tracking");
            check(join_fits(hc - last_rise + 1), "the pixel does not join at hj after the slot's reset");
            if (joins == 0) begin   // first join after a wake (R9, R16)
                int t, slot, expect_low;
                t          = frame_tint[0];
                slot       = slot_length(t);
                expect_low = integration(t) + 2 < 2 * WAKE_CYCLES ? integration(t) + 2 : 2 * WAKE_CYCLES;
                check(pixel == 1, "the frame after a wake does not start at pixel 1");
                // Held until the last half cycle seen held, then two synchroniser clocks, the count and
                // h = 1 .. hj-1: 2 * WAKE_CYCLES + hj + 4 half cycles, one or two more by the release's phase
                check(hc - last_bad >= 2 * WAKE_CYCLES + join_half(t) + 4
                      && hc - last_bad <= 2 * WAKE_CYCLES + join_half(t) + 6,
                      "the wake hold does not last its count");
                check(low_before == expect_low, "RST1 is not open for the slot's low time before the first frame's reset");
                if (2 * WAKE_CYCLES > slot)
                    check(high_before == join_half(t) - 2, "the wake count's last reset is not a slot's");
            end
            check(boost, "the boost is off at the join");
            if (pixel != 0)
                join_at[pixel - 1] = hc;
            last_join = hc;
            joins++;
        end

        // Reads: SEL[r] through CR, the gap, CT and the hold of its own read, r = 0 .. N-1 after each sample
        if (quiet) begin
            if ((sel & ~sel_q) != 0) begin
                check(sel_index == next_read, "reads out of order");
                check(hc - last_rise + 1 == read_start(sel_index, frame_tint[0])
                      || hc - last_rise + 1 == read_start(sel_index, frame_tint[1])
                      || hc - last_rise + 1 == read_start(sel_index, rise_tint[0])
                      || hc - last_rise + 1 == read_start(sel_index, rise_tint[1]),
                      "a read that does not start at h = 3 + 4r, or 5 + 4r after the join");
                check(read_phase == -1 || read_phase == 3, "a read starts before the last one's hold ends");
                read_phase = 0;
                read_index = sel_index;
                next_read  = sel_index + 1;
            end else if (read_phase >= 0)
                read_phase = read_phase == 3 ? -1 : read_phase + 1;
            own = '0;
            own[read_index] = 1'b1;
            case (read_phase)
                -1: check(sel == 0 && !ct && (!cr || (pix == 0 && !vsh1 && !vsh2 && rst2 && !fval)),
                          "CR, CT or SEL outside a read");
                0:  check(cr && !cr_q && !ct && sel == own, "a read does not start with CR");
                1:  check(!cr && !ct && sel == own, "no gap after CR (R3)");
                2:  begin
                        check(ct && sel == own, "no CT after the gap");
                        check(!cr, "CR overlaps CT (R3)");
                    end
                3:  check(!cr && !ct && sel == own, "no hold after CT (A1)");
            endcase
            if (read_phase >= 0) begin
                check(joined == 0 && !(rst1_q && !rst1), "a read runs through the free half cycle or the join");
                check(!boost, "the boost is on during a read");
            end
            if (read_phase == 2 && samples > 0)
                check(sw == (last_pixel % 2 == 0), "CT reads the other capacitor");
        end

        // FVAL rises at the end of the transfer of read 0 of pixel 1, the first sample after a wake
        if (quiet && fval && !fval_q) begin
            check(ct_q && !ct && read_phase == 3 && read_index == 0, "FVAL does not rise at the end of read 0's CT");
            check(samples == 1 && last_pixel == 1 && !sw, "FVAL's first value is not pixel 1 of the first frame");
        end

        rst1_q = rst1;
        rst2_q = rst2;
        vsh1_q = vsh1;
        vsh2_q = vsh2;
        ct_q   = ct;
        cr_q   = cr;
        fval_q = fval;
        boost_q = boost;
        pix_q  = pix;
        sel_q  = sel;
    end

    // R9, R16: SP or READY low holds within three clocks and for as long as it lasts
    always @(negedge sp or negedge ready) begin
        repeat (3) @(posedge clk);
        #1;
        check(held(), "standby or READY low does not hold reset and dump");
    end
    int held_clocks = 0;
    always @(posedge clk) begin
        held_clocks <= (!sp || !ready) ? held_clocks + 1 : 0;
        if (held_clocks >= 4) check(held(), "an output leaves the hold while SP or READY is low");
    end

    task automatic finish_checks();
        check(fval, "FVAL not high at the end");
        check(samples >= 8, "fewer than two frames after the last wake");
    endtask
endmodule

module sequencer_tb;
    localparam real HALF = 250.0;
    logic clk = 0, rst_n = 1, range_in = 1, sp = 1, ready = 0;
    logic [7:0] tint = 8'd6, tint_long = 8'd255;
    always #(HALF) clk = ~clk;

    // Reads set the slot at N = 128 and N = 4 with TINT 3 and 6; the integration at N = 1 and at N = 4
    // with TINT 8 and 9
    sequencer_check #(.N(1),   .WAKE_CYCLES(6),  .NAME("TINT 6, 3, 9"))     n1       (clk, rst_n, range_in, sp, ready, tint);
    sequencer_check #(.N(1),   .WAKE_CYCLES(40), .NAME("TINT 3"))           n1_wake  (clk, rst_n, range_in, sp, ready, 8'd3);
    sequencer_check #(.N(4),   .WAKE_CYCLES(6),  .NAME("TINT 6, 3, 9"))     n4       (clk, rst_n, range_in, sp, ready, tint);
    sequencer_check #(.N(4),   .WAKE_CYCLES(40), .NAME("TINT 8"))           n4_wake  (clk, rst_n, range_in, sp, ready, 8'd8);
    sequencer_check #(.N(128), .WAKE_CYCLES(40), .NAME("TINT 255, 100"))    n128     (clk, rst_n, range_in, sp, ready, tint_long);
    sequencer_check #(.N(128), .WAKE_CYCLES(40), .NAME("TINT 2"))           n128_min (clk, rst_n, range_in, sp, ready, 8'd2);

    initial begin
        #1 rst_n = 0;
        #(3 * HALF - 1) rst_n = 1;
        // READY rises well after reset, as from the lines' start-up
        #(9_000) ready = 1;

        // Frames of N = 1 and 4: TINT written mid-frame, just after a frame boundary and at a clock edge
        #(40_000) tint = 8'd3;
        #(23_000) @(posedge clk) tint = 8'd9;
        // RANGE changed mid-frame and exactly at a clock edge
        #(31_000) range_in = 0;
        #(40_000) @(posedge clk) range_in = 1;
        #(37_000) @(posedge clk) range_in = 0;
        // standby mid-frame, then wake
        #(29_000) sp = 0;
        #(20_000) sp = 1;
        // READY falls mid-frame (a re-armed start-up), then rises again
        #(47_000) ready = 0;
        #(15_000) ready = 1;

        // Frames of N = 128 (515 us): the same events a frame or more apart
        #(1_260_000) tint_long = 8'd100;
        #(700_000) range_in = 1;
        #(900_000) @(posedge clk) range_in = 0;
        #(700_000) sp = 0;
        #(100_000) sp = 1;
        #(1_300_000) ready = 0;
        #(50_000) ready = 1;
        #(1_500_000);

        n1.finish_checks();
        n1_wake.finish_checks();
        n4.finish_checks();
        n4_wake.finish_checks();
        n128.finish_checks();
        n128_min.finish_checks();
        $display("seq_checks = %0d", n1.checks + n1_wake.checks + n4.checks + n4_wake.checks + n128.checks
                                     + n128_min.checks);
        $display("seq_failures = %0d", n1.failures + n1_wake.failures + n4.failures + n4_wake.failures
                                       + n128.failures + n128_min.failures);
        $finish;
    end
endmodule
