Clustershare injection: efficiency at 1 nA, time-shared by the sequencer (design review R1)
* TINT = 56 (28 us, the readout's), high range, two frames; frame 2 is judged (the detectors have settled).
* Pixel 1 at 20 nA calibrates INT's capacitance (its own efficiency is above 99.5%, so the figure errs low),
* pixels 2 and 4 at 1 nA, pixel 3 dark. Each pixel is switched to INT and back to the dump line in its
* slot, as in operation. efficiency_pct = ((dV_1nA - dV_dark) / (1 nA t)) / ((dV_20nA - dV_dark) / (20 nA t)),
* dV: INT's fall over the pixel's integration; the worse of pixels 2 and 4. det_v: DET2 during its
* integration in frame 2.
.param ical=20n ilow=1n
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 56
VRANGE rangev 0 1
IPH1 det1 dgnd {ical}
IPH2 det2 dgnd {ilow}
IPH3 det3 dgnd 0
IPH4 det4 dgnd {ilow}
VICAL ical 0 {ical}
VILOW ilow 0 {ilow}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(det2) v(xdut.xclu.xcore.int) v(ical) v(ilow)
tran 10n 257u 0 100n
set wr_singlescale
set wr_vecnames
wrdata injection.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(det2) v(xdut.xclu.xcore.int)
+ v(ical) v(ilow)
.endc
.end
