Clustershare standby: current in standby, and the first frame after waking (design review R9)
* TINT = 8 (4 us), high range. Pixel 1 dark, pixel 2 at 50 nA, pixel 3 at 20 nA, pixel 4 at 500 nA
* (saturated: full swing = OUT1 - OUT4). SP falls at 85 us, in the fourth frame, and rises at 140 us.
* standby_ratio: the slice's VDD current, less the pixels' own current (i(vdgnd), which flows in from the
* dump line), in standby (from 40 us after SP falls to 1 us before it rises: 125 to 139 us) over that at
* full current during the wake hold (10 to 19 us after SP rises: 150 to 159 us, the same static state).
* post.py takes both windows from v(sp). wake_error_pct: the largest difference between the
* first frame under FVAL after waking and the third frame before standby, in % of the full swing.
.include benches/slice.inc
VSP sp 0 PWL(0 {vdd} 85u {vdd} 85.01u 0 140u 0 140.01u {vdd})
VTINT tintv 0 8
VRANGE rangev 0 1
IPH1 det1 dgnd 0
IPH2 det2 dgnd 50n
IPH3 det3 dgnd 20n
IPH4 det4 dgnd 500n
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) i(vdd) i(vddref) i(vdgnd) v(sp)
tran 10n 183u 0 20n
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) i(vdd) i(vddref) i(vdgnd) v(sp)
.endc
.end
