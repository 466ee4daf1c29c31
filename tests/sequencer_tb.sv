// Testbench of rtl/sequencer.sv (Icarus Verilog). It drives a 2 MHz clock, changes RANGE, TINT and SP
// at awkward moments, and checks the timing rules of the design review on the outputs. It prints
// `seq_checks = N` and `seq_failures = K` (and one line a failure) for the `sequencer` command bench.
//   R2  each sample (VSHk falling) precedes the reset and the pixel change by half a cycle; the next pixel
//       joins INT half a cycle later, while RST1 is on; RST1 opens half a cycle after that
//   R3  CR and CT never overlap: a gap of half a cycle between CR falling and CT rising
//   R8  RST2's state during integration changes only between frames (RANGE latched at the frame start)
//   TINT  the four pixels of a frame integrate for the same time, TINT x 500 ns of its latch
//   FVAL  rises at the end of the transfer of pixel 1 of the first frame after a wake
//   R9  SP low holds every pixel in reset and dump at once; after SP rises the hold lasts the wake time
//   R16 READY low holds as SP low does, from reset and mid-frame; the hold ends the wake time after it rises
//   R16 through the wake count no pixel joins INT and RST1 keeps the slot's rhythm: the first frame's reset
//       follows RST1 open for 1 + 2*TINT half cycles (all of the count when that is longer), after a reset
//       of two half cycles where the count leaves room for one. A second instance with the product's 40-clock
//       count and TINT = 3 checks the rhythm; the first (6 clocks, TINT 6 and 9) the whole-count case.
`timescale 1ns / 1ps
module sequencer_tb;
    localparam real HALF = 250.0;
    logic clk = 0, rst_n = 0, range_in = 1, sp = 1, ready = 0;
    logic [7:0] tint = 8'd6;
    wire rst1, rst2, s1, s2, s3, s4, vsh1, vsh2, sw, cr, ct, fval;
    sequencer #(.WAKE_CYCLES(6)) dut (clk, rst_n, range_in, sp, ready, tint, rst1, rst2, s1, s2, s3, s4,
                                      vsh1, vsh2, sw, cr, ct, fval);
    always #(HALF) clk = ~clk;
    wire w_rst1, w_rst2, w_s1, w_s2, w_s3, w_s4, w_vsh1, w_vsh2, w_sw, w_cr, w_ct, w_fval;
    sequencer #(.WAKE_CYCLES(40)) dut_w (clk, rst_n, range_in, sp, ready, 8'd3, w_rst1, w_rst2, w_s1, w_s2,
                                         w_s3, w_s4, w_vsh1, w_vsh2, w_sw, w_cr, w_ct, w_fval);

    int checks = 0, failures = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("seq_fail at %0.1f ns: %s", $realtime, what);
        end
    endtask

    wire [3:0] sel = {s4, s3, s2, s1};
    realtime t_vsh_fall = -1, t_rst1_rise = -1, t_rst1_fall = -1, t_cr_fall = -1, t_ct_fall = -1;

    // at most one pixel on INT, never two
    always @(sel) check($countones(sel) <= 1, "two pixels on INT at once");
    // R3
    always @(posedge ct) begin
        check(!cr, "CT rises while CR is high");
        check(t_cr_fall >= 0 && $realtime - t_cr_fall >= HALF - 1, "no half-cycle gap between CR and CT");
    end
    always @(posedge cr) check(!ct, "CR rises while CT is high");
    always @(negedge cr) t_cr_fall = $realtime;
    // A sample (VSHk falling) while running: R2, and the frame's integration times and RST2 (R8, case 2).
    // One block handles each sample, so that its checks see one order of events.
    bit running = 0;                     // SP and RST_N high for at least four clocks
    int run_clocks = 0;
    always @(posedge clk) begin
        run_clocks <= (rst_n && sp && ready) ? run_clocks + 1 : 0;
        running <= (rst_n && sp && ready) && run_clocks >= 3;
    end
    realtime tint_frame[4];
    bit rst2_frame[4];
    int samples_since_wake = 0;
    always @(negedge rst1) t_rst1_fall = $realtime;
    always @(negedge vsh1 or negedge vsh2) if (running) begin
        int pix;
        pix = s1 ? 1 : s2 ? 2 : s3 ? 3 : 4;
        t_vsh_fall = $realtime;
        samples_since_wake++;
        check(!rst1, "a sample while RST1 is on");
        check($countones(sel) == 1, "a sample with no pixel on INT");
        check(t_rst1_fall >= 0, "a sample with no integration");
        tint_frame[pix - 1] = $realtime - t_rst1_fall;
        rst2_frame[pix - 1] = rst2;      // RST2 as it was through the integration
        if (pix == 4 && samples_since_wake >= 4)
            for (int i = 1; i < 4; i++) begin
                check(tint_frame[i] == tint_frame[0], "pixels of one frame integrate for different times");
                check(rst2_frame[i] == rst2_frame[0], "RST2 changes within a frame");
            end
        if (pix == 4 && samples_since_wake >= 4)
            check(tint_frame[0] == 3000 || tint_frame[0] == 1500 || tint_frame[0] == 4500,
                  "an integration time that is not TINT x 500 ns of a TINT written");
    end
    always @(posedge rst1) if (running && t_vsh_fall >= 0) begin
        t_rst1_rise = $realtime;
        check($realtime - t_vsh_fall >= HALF - 1, "reset within half a cycle of the sample");
    end
    always @(posedge s1 or posedge s2 or posedge s3 or posedge s4) if (running && t_rst1_rise >= 0) begin
        check(rst1, "a pixel joins INT while RST1 is off");
        check($realtime - t_rst1_rise >= HALF - 1, "a pixel joins INT within half a cycle of the reset");
    end
    always @(negedge rst1) if (running && t_rst1_rise >= 0)
        check($realtime - t_rst1_rise >= 2 * HALF - 1, "RST1 opens within a cycle of closing");

    // FVAL rises at the end of the transfer of pixel 1's sample, the first after wake
    always @(posedge fval) begin
        #1;
        check(!ct && $realtime - t_ct_fall < 2.0, "FVAL does not rise at the end of a transfer");
        check(!sw, "FVAL's first value is not read from Csh1");
        check(samples_since_wake == 1, "FVAL's first value is not pixel 1 of the first frame after wake");
    end
    always @(negedge ct) t_ct_fall = $realtime;

    // R9, R16: standby, or the lines not ready, holds at once and stays held
    always @(negedge sp or negedge ready) begin
        samples_since_wake = 0;
        repeat (3) @(posedge clk);
        #1;
        check(rst1 && sel == 0 && !vsh1 && !vsh2 && !fval, "standby or READY low does not hold reset and dump");
    end
    int held_clocks = 0;                 // clocks since SP or READY went low; the hold shows on the fourth
    always @(posedge clk) begin
        held_clocks <= (!sp || !ready) ? held_clocks + 1 : 0;
        if (held_clocks >= 4) check(rst1 && sel == 0, "a pixel leaves the hold while SP or READY is low");
    end

    // R16 wake rhythm, in both instances: the RST1 low time and the reset before the first join after a wake
    task automatic wake_rhythm(input realtime rise, input realtime low, input realtime high_before,
                               input realtime expect_low, input bit expect_pulse, input string who);
        check($realtime - rise > HALF - 1 && $realtime - rise < HALF + 1,
              {who, ": the first frame's reset does not rise half a cycle before its pixel joins"});
        check(low > expect_low - 1 && low < expect_low + 1,
              {who, ": RST1 is not open for the slot's low time before the first frame's reset"});
        if (expect_pulse)
            check(high_before > 2 * HALF - 1 && high_before < 2 * HALF + 1,
                  {who, ": the reset before that low time is not two half cycles"});
    endtask
    realtime a_fall = -1, a_rise = -1, a_low = -1, a_high = -1, w_fall = -1, w_rise = -1, w_low = -1, w_high = -1;
    bit w_wait = 0;
    always @(negedge rst1) begin a_fall = $realtime; a_high = $realtime - a_rise; end
    always @(posedge rst1) begin a_rise = $realtime; a_low = $realtime - a_fall; end
    always @(negedge w_rst1) begin w_fall = $realtime; w_high = $realtime - w_rise; end
    always @(posedge w_rst1) begin w_rise = $realtime; w_low = $realtime - w_fall; end
    always @(posedge sp or posedge ready) if (sp && ready) w_wait = 1;
    always @(negedge sp or negedge ready) w_wait = 0;
    always @(posedge w_s1 or posedge w_s2 or posedge w_s3 or posedge w_s4) if (w_wait) begin
        w_wait = 0;
        wake_rhythm(w_rise, w_low, w_high, 7 * HALF, 1, "40-clock count");
    end

    realtime t_release = -1;
    bit first_join = 0;
    always @(posedge sp or posedge ready) if (sp && ready) begin
        t_release = $realtime;
        first_join = 1;
    end
    always @(posedge s1 or posedge s2 or posedge s3 or posedge s4) if (first_join) begin
        int low_half;
        first_join = 0;
        check(s1, "the frame after a wake does not start at pixel 1");
        check($realtime - t_release >= 6 * 2 * HALF, "the wake hold is shorter than its 6 clocks");
        low_half = 2 * (dut.tint_q < 2 ? 2 : dut.tint_q) + 1;    // the slot's low time, bounded by the count
        wake_rhythm(a_rise, a_low, a_high, (low_half < 12 ? low_half : 12) * HALF, 0, "6-clock count");
    end

    // outputs lag the state by up to a clock: a join within a clock of run falling is the frame's last
    realtime w_run_fell = -1;
    always @(negedge dut_w.run) w_run_fell = $realtime;
    always @(posedge w_s1 or posedge w_s2 or posedge w_s3 or posedge w_s4)
        check(dut_w.run || $realtime - w_run_fell <= 2 * HALF + 1, "a pixel joins INT in the hold or the wake count");

    initial begin
        #(3 * HALF) rst_n = 1;
        // READY rises well after reset, as from the lines' start-up
        #(9_000) ready = 1;
        // TINT written mid-frame, just after a frame boundary and at a clock edge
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
        #(60_000);
        check(fval, "FVAL not high after wake");
        $display("seq_checks = %0d", checks);
        $display("seq_failures = %0d", failures);
        $finish;
    end
endmodule
