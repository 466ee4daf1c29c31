Clustershare linearity: integration-time sweep, 50 nA in the high range, 20 nA in the low range
* One TINT a frame (the sequencer latches TINT at each frame boundary); the last frame saturates and
* gives the full swing. nl_pct: largest distance of the frames' outputs (mean of the four pixels) from
* their least-squares line over 10% to 90% of the swing, in % of the swing. range: 1 high, 0 low.
.param range=1
.param iph={range > 0.5 ? 50n : 20n}
.param a1={range > 0.5 ? 4 : 5}   a2={range > 0.5 ? 10 : 12} a3={range > 0.5 ? 16 : 19}
.param a4={range > 0.5 ? 22 : 26} a5={range > 0.5 ? 28 : 33} a6={range > 0.5 ? 34 : 40}
.param a7={range > 0.5 ? 40 : 47} a8={range > 0.5 ? 64 : 80}
* frame k lasts 4 slots of (4 + 2 TINT) half cycles = (4 + 2 TINT) us; the run starts at 22.25 us
.param f0=22.25u f1={f0+(4+2*a1)*1u} f2={f1+(4+2*a2)*1u} f3={f2+(4+2*a3)*1u} f4={f3+(4+2*a4)*1u}
.param f5={f4+(4+2*a5)*1u} f6={f5+(4+2*a6)*1u} f7={f6+(4+2*a7)*1u} f8={f7+(4+2*a8)*1u}
.param tstop={f8+2u}
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 PWL(0 {a1} {f0+1u} {a1} {f0+1.001u} {a2} {f1+1u} {a2} {f1+1.001u} {a3}
+ {f2+1u} {a3} {f2+1.001u} {a4} {f3+1u} {a4} {f3+1.001u} {a5} {f4+1u} {a5} {f4+1.001u} {a6}
+ {f5+1u} {a6} {f5+1.001u} {a7} {f6+1u} {a7} {f6+1.001u} {a8})
VRANGE rangev 0 {range}
IPH1 det1 dgnd {iph}
IPH2 det2 dgnd {iph}
IPH3 det3 dgnd {iph}
IPH4 det4 dgnd {iph}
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
