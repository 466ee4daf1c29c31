Clustershare ranges: conversion gain of both ranges for the same charge
* Frame 1 in the high range, frame 2 in the low range (RANGE changes mid-frame 1 and is latched at the
* frame boundary), TINT = 20 (10 us). Pixel 1 dark, pixels 2 to 4 at 20 nA (200 fC = 1.25 Me-).
* cg = (OUT of the dark pixel - OUT of a lit pixel) / its charge, in uV per ke-, mean of pixels 2 to 4.
.param iph=20n
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 20
VRANGE rangev 0 PWL(0 1 40u 1 40.001u 0)
IPH1 det1 dgnd 0
IPH2 det2 dgnd {iph}
IPH3 det3 dgnd {iph}
IPH4 det4 dgnd {iph}
VIPH iph 0 {iph}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(iph) v(rangev)
tran 10n 113u 0 100n
set wr_singlescale
set wr_vecnames
wrdata ranges.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(iph) v(rangev)
.endc
.end
