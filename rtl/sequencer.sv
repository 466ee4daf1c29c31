// Clustershare sequencer: the integrate-while-read frame of one 2x2 cluster, from a 2 MHz clock.
// A frame is four pixel slots of 3 + 2*TINT half cycles; in each, the previous pixel is sampled, then INT is
// reset and the next pixel joined half a cycle apart each, while the column reads the sample with CR, a gap
// and CT. RANGE and TINT are latched at each frame start. Reset, standby, or the reference lines not yet
// ready (READY low) hold every pixel in reset and dump; the hold ends a wake count after all three are gone.
// Through that wake count no pixel is on INT and RST1 keeps the frame's rhythm, phased so that the first
// frame's reset is the next in it: the column drivers' boost, on while RST1 is, then has the same history
// before that reset as before any other (the reset level at a reset's end depends on it).
// Each output is the XOR of a rising-edge and a falling-edge flop, so outputs change on both clock edges
// without glitches.
`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
    parameter int WAKE_CYCLES = 40   // 20 us: the reference lines recover from 1/100 current (standby bench)
) (
    input  wire       CLK,
    input  wire       RST_N,         // asynchronous reset, low active
    input  wire       RANGE,         // 1 = high range (RST2 closed through integration)
    input  wire       SP,            // 1 = full current, 0 = standby
    input  wire       READY,         // 1 = the reference lines have started (refs)
    input  wire [7:0] TINT,          // integration time in clock cycles (x 500 ns)
    output wire       RST1,
    output wire       RST2,
    output wire       SWITCH1,
    output wire       SWITCH2,
    output wire       SWITCH3,
    output wire       SWITCH4,
    output wire       VSH1,
    output wire       VSH2,
    output wire       SW,
    output wire       CR,
    output wire       CT,
    output wire       FVAL
);
    // Output bit order of the packed vectors below.
    localparam int O_RST1 = 0, O_RST2 = 1, O_SW1 = 2, O_SW4 = 5, O_VSH1 = 6, O_VSH2 = 7,
                   O_SW = 8, O_CR = 9, O_CT = 10, O_FVAL = 11, NOUT = 12;
    // Held in reset and dump: RST1, RST2 and CR on, every pixel to the dump line, no sample, no transfer.
    localparam logic [NOUT-1:0] HOLD = (1 << O_RST1) | (1 << O_RST2) | (1 << O_CR);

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
        logic [1:0] p;   // pixel that integrates in this slot, 0..3
        logic [9:0] h;   // half cycle in the slot, 0..L-1 (L <= 513)
    } half_t;

    logic        run;           // 0: reset and dump hold (standby, reset, wake time)
    logic [5:0]  wake;          // clocks left in the wake hold
    half_t       s;             // the half cycle that starts at this rising edge
    logic        rng_q;         // range of the current frame
    logic        rng_last;      // range of the previous frame (its pixel 4 is sampled at slot 0, h = 0)
    logic [7:0]  tint_q;        // TINT of the current frame
    logic        good;          // the current frame started from a wake and is complete so far
    logic        fval_q;        // FVAL for the half cycle that starts at this rising edge

    // Slot length in half cycles for an integration time t (t below 2 acts as 2)
    function automatic logic [9:0] slot_length(input logic [7:0] t);
        return 10'd3 + {t < 8'd2 ? 8'd2 : t, 1'b0};
    endfunction
    wire [9:0] slot_len = slot_length(tint_q);
    // The wake count's rhythm: the count lasts 2*WAKE_CYCLES half cycles and the first frame starts at h = 1,
    // so the count starts at h = (1 - 2*WAKE_CYCLES) mod L, with L from TINT as it is at the count's start.
    wire [9:0] len_in  = slot_length(TINT);
    wire [9:0] lead    = 10'(2 * WAKE_CYCLES - 1) % len_in;
    wire [9:0] h_count = (lead == 10'd0) ? 10'd0 : len_in - lead;

    function automatic half_t next_half(input half_t x, input logic [9:0] len);
        next_half = x;
        if (x.h + 10'd1 >= len) begin
            next_half.h = 10'd0;
            next_half.p = x.p + 2'd1;
        end else
            next_half.h = x.h + 10'd1;
    endfunction

    // Slot schedule by half cycle h: 0 sample, 1 reset and dump, 2 next pixel joins INT, 3 RST1 opens and
    // integration starts; CR at 3, CT at 5. Value of every output in half cycle x. rng: this frame's range; rng_prev: the range under which the
    // pixel sampled at h = 0 integrated (the previous frame's, in slot 0); fv: FVAL for this half cycle.
    function automatic logic [NOUT-1:0] outputs(input half_t x, input logic rng, input logic rng_prev,
                                                input logic fv);
        logic [NOUT-1:0] o;
        logic [1:0] prev;
        prev = x.p - 2'd1;
        o = '0;
        o[O_RST1] = (x.h == 9'd1) || (x.h == 9'd2);
        if (x.h == 9'd0)
            o[O_RST2] = (x.p == 2'd0) ? rng_prev : rng;        // as the sampled pixel integrated
        else
            o[O_RST2] = rng || (x.h == 9'd1) || (x.h == 9'd2);  // low range: Cint2 reset, then open
        if (x.h == 9'd0)
            o[O_SW1 + int'(prev)] = 1'b1;                            // previous pixel stays on INT at its sample
        else if (x.h >= 9'd2)
            o[O_SW1 + int'(x.p)] = 1'b1;
        if (x.h >= 9'd2)
            o[x.p[0] ? O_VSH2 : O_VSH1] = 1'b1;                // pixels 1, 3 on Csh1; 2, 4 on Csh2
        o[O_SW]   = prev[0];                                   // read the previous pixel's capacitor
        o[O_CR]   = (x.h == 9'd3);
        o[O_CT]   = (x.h == 9'd5);
        o[O_FVAL] = fv;
        return o;
    endfunction

    // The wake count's outputs: the hold, with RST1 as a slot's (half cycles 1 and 2)
    function automatic logic [NOUT-1:0] waking(input half_t x);
        logic [NOUT-1:0] o;
        o = HOLD;
        o[O_RST1] = (x.h == 10'd1) || (x.h == 10'd2);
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
        // FVAL rises at the end of pixel 1's transfer (slot of pixel 2, h = 6) of a good frame.
        fval_s1 = fval_q || (good && s1.p == 2'd1 && s1.h == 9'd6);
        fval_s2 = fval_s1 || (good && s2.p == 2'd1 && s2.h == 9'd6);
        if (run) begin
            v0 = outputs(s,  rng_q, latch_now ? rng_q : rng_last, fval_q);
            v1 = outputs(s1, rng_q, latch_now ? rng_q : rng_last, fval_s1);
        end else if (sp_sync && ready_sync) begin   // the wake count runs at this edge
            v0 = waking(s);
            v1 = waking(s1);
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
            s.h      <= 9'd1;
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
                s.p      <= 2'd0;                 // h = 1: reset on; pixel 1 joins INT at h = 2
                s.h      <= 9'd1;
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
endmodule

`default_nettype wire
