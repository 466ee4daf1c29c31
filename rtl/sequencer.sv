// Clustershare sequencer: the integrate-while-read frame of a column of N clusters, from a 2 MHz clock.
// In each of a frame's four pixel slots the previous pixel is sampled, INT is reset with every pixel on the
// dump line, and the next pixel joins INT half a cycle after RST1 opens, for 2*TINT half cycles; meanwhile
// the column reads the N samples just taken, one cluster after another (SEL), each with CR, a gap, CT and
// a hold. The join falls between two reads. BOOST stiffens the column's reset line where it takes charge:
// the reset's first two half cycles, and the free half cycle and the join, where every cluster's sample
// capacitor starts to track. RANGE and TINT are latched at each frame start. Reset, standby or READY low hold every pixel in reset and dump until a wake count after all three
// are gone, and every output is the XOR of a rising-edge and a falling-edge flop, so it changes on either
// clock edge without glitches.
`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
    parameter int N           = 1,    // clusters read in each slot, one SEL line each
    parameter int WAKE_CYCLES = 40    // 20 us: the reference lines recover from 1/100 current (powerup bench, wake)
) (
    input  wire         CLK,
    input  wire         RST_N,       // asynchronous reset, low active
    input  wire         RANGE,       // 1 = high range (RST2 closed through integration)
    input  wire         SP,          // 1 = full current, 0 = standby
    input  wire         READY,       // 1 = the reference lines have started (refs)
    input  wire [7:0]   TINT,        // integration time in clock cycles (x 500 ns)
    output wire         RST1,
    output wire         RST2,
    output wire         SWITCH1,
    output wire         SWITCH2,
    output wire         SWITCH3,
    output wire         SWITCH4,
    output wire         VSH1,
    output wire         VSH2,
    output wire         SW,
    output wire         CR,
    output wire         CT,
    output wire         FVAL,
    output wire         BOOST,       // the column drivers' boost on the VRST line
    output wire [N-1:0] SEL          // SEL[r]: cluster r is read (CR, gap, CT, hold)
);
    // A slot is at most 4N + 8 half cycles, which must fit the 11-bit half-cycle count
    if (N < 1 || 4 * N + 8 > 2047) begin : n_out_of_range
        $error("sequencer: N must be 1 to 509, so that the N reads of a slot fit its 11-bit half-cycle count");
    end

    // Output bit order of the packed vectors below
    localparam int O_RST1 = 0, O_RST2 = 1, O_SW1 = 2, O_SW4 = 5, O_VSH1 = 6, O_VSH2 = 7,
                   O_SW = 8, O_CR = 9, O_CT = 10, O_FVAL = 11, O_BOOST = 12, O_SEL = 13, NOUT = 13 + N;
    // Held in reset and dump: RST1, RST2, BOOST and CR on, every pixel to the dump line, nothing sampled or
    // read
    localparam logic [NOUT-1:0] HOLD = (1 << O_RST1) | (1 << O_RST2) | (1 << O_CR) | (1 << O_BOOST);

    // ---- synchronisers (R8, R9, R16) ----
    logic [1:0] range_s, sp_s, ready_s;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            range_s <= 2'b00;
            sp_s    <= 2'b00;
            ready_s <= 2'b00;
        end else begin
            range_s <= {range_s[0], RANGE};
            sp_s    <= {sp_s[0], SP};
            ready_s <= {ready_s[0], READY};
        end
    wire range_sync = range_s[1];
    wire sp_sync    = sp_s[1];
    wire ready_sync = ready_s[1];

    // ---- slot state, advanced two half cycles on each rising edge ----
    typedef struct packed {
        logic [1:0]  p;   // pixel that integrates in this slot, 0..3
        logic [10:0] h;   // half cycle in the slot, 0..L-1 (L <= 2047)
    } half_t;

    logic        run;           // 0: reset and dump hold (standby, reset, wake time)
    logic [5:0]  wake;          // clocks left in the wake hold
    half_t       s;             // the half cycle that starts at this rising edge
    logic        rng_q;         // range of the current frame
    logic        rng_last;      // range of the previous frame (its pixel 4 is sampled at slot 0, h = 0)
    logic [7:0]  tint_q;        // TINT of the current frame
    logic        good;          // the current frame started from a wake and is complete so far
    logic        fval_q;        // FVAL for the half cycle that starts at this rising edge

    // Integration in half cycles (TINT below 2 acts as 2). The reads that come before the join are those
    // that the integration cannot hold after it: j = N - floor((2T - 1) / 4), at least 0. The pixel joins at
    // hj = 4 + 4j, after j reads in the reset and a free half cycle, and the slot ends 2T half cycles later.
    function automatic logic [10:0] integration(input logic [7:0] t);
        return {2'b00, t < 8'd2 ? 8'd2 : t, 1'b0};
    endfunction
    function automatic logic [10:0] reads_before(input logic [7:0] t);
        logic [10:0] after;
        after = (integration(t) - 11'd1) >> 2;
        return (11'(N) > after) ? 11'(N) - after : 11'd0;
    endfunction
    function automatic logic [10:0] join_half(input logic [7:0] t);
        return 11'd4 + (reads_before(t) << 2);
    endfunction
    function automatic logic [10:0] slot_length(input logic [7:0] t);
        return join_half(t) + integration(t);
    endfunction
    wire [10:0] slot_len = slot_length(tint_q);
    wire [10:0] join_h   = join_half(tint_q);             // the half cycle in which the pixel joins INT
    wire [10:0] fval_h   = (join_h == 11'd4) ? 11'd8 : 11'd6;

    // The wake count's rhythm: the count lasts 2*WAKE_CYCLES half cycles and the first frame starts at h = 1,
    // so the count starts at h = (1 - 2*WAKE_CYCLES) mod L, with L from TINT as it is at the count's start.
    wire [10:0] len_in  = slot_length(TINT);
    wire [10:0] lead    = 11'(2 * WAKE_CYCLES - 1) % len_in;
    wire [10:0] h_count = (lead == 11'd0) ? 11'd0 : len_in - lead;

    function automatic half_t next_half(input half_t x, input logic [10:0] len);
        next_half = x;
        if (x.h + 11'd1 >= len) begin
            next_half.h = 11'd0;
            next_half.p = x.p + 2'd1;
        end else
            next_half.h = x.h + 11'd1;
    endfunction

    // INT reset: h = 1 .. hj-2. RST1 then opens half a cycle before the pixel joins at hj, so that the
    // pixel's photocurrent never flows through RST1 into the VRST line.
    // Boost: h = 1, 2 (INT returns to VRST) and hj-1, hj (the sample capacitors of the whole column start
    // to track and kick VRST through their bottom plates), one run h = 1 .. 4 when no read comes before the
    // join. It is off through the reads, so its edges fall on RST1's edges, on a CR or after the slot's
    // last read, and it costs four half cycles a slot whatever N and TINT are.
    function automatic logic resetting(input logic [10:0] h, input logic [10:0] hj);
        return (h != 11'd0) && (h < hj - 11'd1);
    endfunction
    function automatic logic boosting(input logic [10:0] h, input logic [10:0] hj);
        return (h != 11'd0) && (h <= hj) && (h <= 11'd2 || h + 11'd1 >= hj);
    endfunction

    // Slot schedule by half cycle h: 0 sample, 1 .. hj-2 reset and dump, hj-1 INT released with no pixel,
    // hj .. L-1 the next pixel integrates. Read r has CR at 3+4r, a gap, CT and the hold if it comes before
    // the join (r < j), and two half cycles later after it: CR at 5+4r.
    // Value of every output in half cycle x. rng: this frame's range; rng_prev: the range under which the
    // pixel sampled at h = 0 integrated (the previous frame's, in slot 0); fv: FVAL for this half cycle.
    function automatic logic [NOUT-1:0] outputs(input half_t x, input logic [10:0] hj, input logic rng,
                                                input logic rng_prev, input logic fv);
        logic [NOUT-1:0] o;
        logic [1:0]  prev;
        logic [10:0] read_h;
        prev = x.p - 2'd1;
        o = '0;
        o[O_RST1]  = resetting(x.h, hj);
        o[O_BOOST] = boosting(x.h, hj);
        if (x.h == 11'd0)
            o[O_RST2] = (x.p == 2'd0) ? rng_prev : rng;             // as the sampled pixel integrated
        else
            o[O_RST2] = rng || resetting(x.h, hj);                   // low range: Cint2 reset, then open
        if (x.h == 11'd0)
            o[O_SW1 + int'(prev)] = 1'b1;                            // previous pixel stays on INT at its sample
        else if (x.h >= hj)
            o[O_SW1 + int'(x.p)] = 1'b1;
        if (x.h >= hj)
            o[x.p[0] ? O_VSH2 : O_VSH1] = 1'b1;                      // pixels 1, 3 on Csh1; 2, 4 on Csh2
        o[O_SW] = prev[0];                                           // read the previous pixel's capacitor
        read_h = (x.h > hj) ? x.h - 11'd5 : x.h - 11'd3;      // from CR of read 0, the join's two left out
        if (x.h >= 11'd3 && x.h != hj - 11'd1 && x.h != hj && read_h < 11'(4 * N)) begin
            o[O_CR] = (read_h[1:0] == 2'd0);
            o[O_CT] = (read_h[1:0] == 2'd2);
            o[O_SEL + int'(read_h[10:2])] = 1'b1;
        end
        o[O_FVAL] = fv;
        return o;
    endfunction

    // The wake count's outputs: the hold, with RST1 and BOOST as a slot's. The column drivers' boost then
    // meets the first frame's reset with the history it has before every other reset.
    function automatic logic [NOUT-1:0] waking(input half_t x, input logic [10:0] hj);
        logic [NOUT-1:0] o;
        o = HOLD;
        o[O_RST1]  = resetting(x.h, hj);
        o[O_BOOST] = boosting(x.h, hj);
        return o;
    endfunction

    half_t s1, s2;
    logic  wraps, latch_now, fval_s1, fval_s2;
    logic [NOUT-1:0] v0, v1;
    always @* begin   // always @*: Icarus's always_comb is not sensitive to struct members one by one
        s1 = next_half(s, slot_len);
        s2 = next_half(s1, slot_len);
        // A new frame starts when the state leaves pixel 4's slot; its range and TINT are latched then.
        wraps     = (s.p == 2'd3) && (s2.p == 2'd0);
        latch_now = run && wraps;
        // FVAL rises at the end of the transfer of pixel 1's read 0 (slot of pixel 2) of a good frame: h = 6,
        // or 8 where every read comes after the join.
        fval_s1 = fval_q || (good && s1.p == 2'd1 && s1.h == fval_h);
        fval_s2 = fval_s1 || (good && s2.p == 2'd1 && s2.h == fval_h);
        if (run) begin
            v0 = outputs(s,  join_h, rng_q, latch_now ? rng_q : rng_last, fval_q);
            v1 = outputs(s1, join_h, rng_q, latch_now ? rng_q : rng_last, fval_s1);
        end else if (sp_sync && ready_sync) begin   // the wake count runs at this edge
            v0 = waking(s, join_h);
            v1 = waking(s1, join_h);
        end else begin
            v0 = HOLD;
            v1 = HOLD;
        end
    end

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            run      <= 1'b0;
            wake     <= 6'(WAKE_CYCLES - 1);
            s.p      <= 2'd0;
            s.h      <= 11'd1;
            rng_q    <= 1'b0;
            rng_last <= 1'b0;
            tint_q   <= 8'd2;
            good     <= 1'b0;
            fval_q   <= 1'b0;
        end else if (!sp_sync || !ready_sync) begin   // standby or lines not ready: hold, count again (R16)
            run    <= 1'b0;
            wake   <= 6'(WAKE_CYCLES - 1);
            good   <= 1'b0;
            fval_q <= 1'b0;
            s.p    <= 2'd0;                       // the wake count's rhythm, phased to the first frame
            s.h    <= h_count;
            tint_q <= TINT;
        end else if (!run) begin                  // wake hold, then restart at pixel 1 (R9)
            s <= s2;                              // RST1's rhythm through the count
            if (wake == 6'd0) begin
                run      <= 1'b1;
                s.p      <= 2'd0;                 // h = 1: reset on
                s.h      <= 11'd1;
                rng_q    <= range_sync;
                rng_last <= range_sync;
                tint_q   <= TINT;
                good     <= 1'b1;
                fval_q   <= 1'b0;
            end else
                wake <= wake - 6'd1;
        end else begin
            s      <= s2;
            fval_q <= fval_s2;
            if (wraps) begin
                rng_last <= rng_q;
                rng_q    <= range_sync;
                tint_q   <= TINT;
            end
        end

    // ---- both-edge outputs: out = a ^ b; a changes on rising edges, b on falling edges ----
    logic [NOUT-1:0] a, b, v_next;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            a      <= HOLD;
            v_next <= HOLD;
        end else begin
            a      <= v0 ^ b;        // out = v0 from this rising edge
            v_next <= v1;
        end
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) b <= '0;
        else        b <= v_next ^ a; // out = v1 from this falling edge

    wire [NOUT-1:0] o = a ^ b;
    assign RST1    = o[O_RST1];
    assign RST2    = o[O_RST2];
    assign SWITCH1 = o[O_SW1];
    assign SWITCH2 = o[O_SW1 + 1];
    assign SWITCH3 = o[O_SW1 + 2];
    assign SWITCH4 = o[O_SW4];
    assign VSH1    = o[O_VSH1];
    assign VSH2    = o[O_VSH2];
    assign SW      = o[O_SW];
    assign CR      = o[O_CR];
    assign CT      = o[O_CT];
    assign FVAL    = o[O_FVAL];
    assign BOOST   = o[O_BOOST];
    assign SEL     = o[O_SEL +: N];
endmodule

`default_nettype wire
