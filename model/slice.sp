Clustershare model: the whole slice under its sequencer, 50 nA on each pixel, high range, TINT = 12
* model/bench.py fills in @HEADER@ and @NETLIST@ and flattens the project's includes. The first good frame
* (pixels 1 to 4 at 6 us) is read; the model's prediction is compared with its four outputs.
.include @HEADER@
.include @NETLIST@
.include benches/slice.inc
VSP sp 0 {vdd}
VTINT tintv 0 12
VRANGE rangev 0 1
IPH1 det1 dgnd 50n
IPH2 det2 dgnd 50n
IPH3 det3 dgnd 50n
IPH4 det4 dgnd 50n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)

* FVAL rises at the end of pixel 1's transfer, whenever the sequencer's hold ends: run on from there for
* the three slots (3 x 28 half cycles) that read pixels 2 to 4. 600 us bounds a start that never ends.
let half = @vdd[dc] / 2
stop when v(fval) > $&half
tran 10n 600u 0 20n
let tfval = time[length(time) - 1]
let tend = tfval + 21.6u
delete all
stop when time > $&tend
resume
wrdata model_slice.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out)
echo "slice_done = 1"
.endc
.end
