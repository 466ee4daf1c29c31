Clustershare overload: crosstalk after a saturated pixel (design review R5, R7)
* TINT = 16 (8 us, slots of 9 us, frames of 36 us from 22.25 us), high range, four frames.
* Pixel 1 at 500 nA (saturated) throughout and pixel 3 dark; pixels 2 and 4 share Csh2.
* Frames 1-2: pixels 2 and 4 at 1 nA: pixel 2 is a dim pixel after a saturated one, pixel 4 after a dark one.
* Frames 3-4: pixels 2 and 4 dark: dark after saturated against dark after dark. Their currents step
* two slots apart (pixel 2 mid-slot 3 of frame 2, pixel 4 two slots later), so that each has had the
* same time since its step when it integrates; frame 4 is judged, frame 2 for the dim pair.
* crosstalk_pct: the larger of |OUT2 - OUT4| of the two pairs, in % of the full swing (OUT3 - OUT1).
.param slot=9u f2=58.25u
.param tc2={f2+2.5*slot} tc4={f2+4.5*slot}
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 16
VRANGE rangev 0 1
IPH1 det1 dgnd 500n
IPH2 det2 dgnd PWL(0 1n {tc2} 1n {tc2+1n} 0)
IPH3 det3 dgnd 0
IPH4 det4 dgnd PWL(0 1n {tc4} 1n {tc4+1n} 0)
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
tran 10n 170u 0 100n
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
.endc
.end
