Clustershare linearity: integration-time sweep, 50 nA in the high range, 20 nA in the low range
* One TINT a frame (the sequencer latches TINT at each frame boundary): four frames inside 10% to 90% of
* the swing at every corner (post.py refuses fewer). Pixels 1 to 3 carry the sweep's current and pixel 4
* 500 nA, which saturates it in every frame and gives the full swing. nl_pct: largest distance of the
* frames' outputs (mean of pixels 1 to 3) from their least-squares line over 10% to 90% of the swing, in %
* of the swing. range: 1 high, 0 low.
* The TINTs span the window at every corner: a frame's swing per TINT varies by 1.25 times over the
* corners (1.40 to 1.75% of the swing a TINT high, 1.06 to 1.31% low, sign-off run of f9a1541), so the
* lowest frame is above 10% where the swing is slowest and the highest below 90% where it is fastest:
* the frames span 11 to 84% of the swing, and the highest is at 67% or more at every corner.
.param range=1
.param iph={range > 0.5 ? 50n : 20n}
.param a1={range > 0.5 ? 8 : 10} a2={range > 0.5 ? 21 : 28} a3={range > 0.5 ? 34 : 46}
.param a4={range > 0.5 ? 48 : 64}
* frame k lasts 4 slots of (4 + 2 TINT) half cycles = (4 + 2 TINT) us; the run starts at 22.25 us, and
* frame 4's pixel 4 is read 2 us into the next frame
.param f0=22.25u f1={f0+(4+2*a1)*1u} f2={f1+(4+2*a2)*1u} f3={f2+(4+2*a3)*1u} f4={f3+(4+2*a4)*1u}
.param tstop={f4+3u}
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 PWL(0 {a1} {f0+1u} {a1} {f0+1.001u} {a2} {f1+1u} {a2} {f1+1.001u} {a3}
+ {f2+1u} {a3} {f2+1.001u} {a4})
VRANGE rangev 0 {range}
IPH1 det1 dgnd {iph}
IPH2 det2 dgnd {iph}
IPH3 det3 dgnd {iph}
IPH4 det4 dgnd 500n
VIPH iph 0 {iph}
.tran 10n {tstop} 0 100n
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(iph)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(iph)
.endc
.end
