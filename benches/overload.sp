Clustershare overload: crosstalk after a saturated pixel (design review R5, R7)
* TINT = 16 (8 us), high range, two frames; frame 2 is judged. Pixels 2 and 4 share Csh2.
* Run 1: pixel 1 at 500 nA (saturated), pixel 2 at 1 nA (dim after bright), pixel 3 dark, pixel 4 at 1 nA
*        (dim after dark).
* Run 2: the same with pixels 2 and 4 dark: dark after bright against dark after dark.
* crosstalk_pct: the larger of |OUT2 - OUT4| of the two runs, in % of the full swing (OUT3 - OUT1, run 1).
.param ip2=1n ip4=1n
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 16
VRANGE rangev 0 1
IPH1 det1 0 500n
IPH2 det2 0 {ip2}
IPH3 det3 0 0
IPH4 det4 0 {ip4}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
set wr_singlescale
set wr_vecnames
tran 10n 95u 0 20n
wrdata overload1.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
alterparam ip2=0
alterparam ip4=0
reset
tran 10n 95u 0 20n
wrdata overload2.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
.endc
.end
