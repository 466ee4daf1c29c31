Clustershare offset: pixel-to-pixel output offset of a dark frame, one mismatch draw a run
* All four pixels dark, TINT = 4, high range; the first frame under FVAL.
* pixel_offset_mv = (V1 - mean of V1..V4) x sqrt(4/3), V: the column output of each pixel's read.
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 4
VRANGE rangev 0 1
IPH1 det1 dgnd 0
IPH2 det2 dgnd 0
IPH3 det3 dgnd 0
IPH4 det4 dgnd 0
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
tran 10n 37u 0 100n
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
.endc
.end
