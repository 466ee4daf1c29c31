Clustershare readout: 50 nA on each pixel in turn; swing, capacity, settling and power
* Four frames through the whole slice under the sequencer: frame A (TINT = 12, 6 us, in range) gives the
* column's gain for each pixel; frame B (TINT = 72, 36 us, 11 Me- at 50 nA) saturates every pixel at every
* corner; frames C (TINT = 2) and D (TINT = 3) have the slice's shortest slots (12 and 10 half cycles).
* Capacity is counted in charge (design review R6): Iph x the integration time at which the output leaves
* its straight line by 0.5% of full scale, where the output is the tracked sample of frame B carried
* through the column's gain (frame A) and clipped at frame B's real transferred output. Beside it:
* the integration capacitance from INT's slope, INT's swing and the output swing (swing_v).
* settle_ns: the slowest of frame B's transfers to 0.1% of its value at the end of CT.
* sample_error_pct (R2): spread of (held sample - tracked sample at the sample instant) over 8 samples,
* both taken across Csh (Tk - Bk: bottom-plate sampling holds the difference).
* power_mw: mean power from VDD (IREF included) over frame B's four slots; power_tint2_mw and
* power_tint3_mw the same over frames C and D, and power_short_mw the larger of the two.
.param iph=50n range=1
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 PWL(0 12 35u 12 35.001u 72 100u 72 100.001u 2 205u 2 205.001u 3)
VRANGE rangev 0 {range}
IPH1 det1 dgnd {iph}
IPH2 det2 dgnd {iph}
IPH3 det3 dgnd {iph}
IPH4 det4 dgnd {iph}
VIPH iph 0 {iph}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(vref) v(xdut.xclu.xcore.t1) v(xdut.xclu.xcore.t2)
+ v(xdut.xclu.xcore.b1) v(xdut.xclu.xcore.b2) v(xdut.xclu.xcore.int) i(vdd) i(vddref) v(iph) v(rangev)
tran 10n 222.6u 0 20n
set wr_singlescale
set wr_vecnames
wrdata readout.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(vref) v(xdut.xclu.xcore.t1)
+ v(xdut.xclu.xcore.t2) v(xdut.xclu.xcore.b1) v(xdut.xclu.xcore.b2) v(xdut.xclu.xcore.int) i(vdd) i(vddref) v(iph) v(rangev)
.endc
.end
