Clustershare standby: current in standby, and the first frame after 1 ms of standby (design review R9, R17)
* TINT = 8 (4 us), high range. Pixel 1 dark, pixel 2 at 50 nA, pixel 3 at 20 nA, pixel 4 at 500 nA
* (saturated: full swing = OUT1 - OUT4).
* The run starts in standby and SP rises at 1 us: the operating point leaves the control lines at VDD/2,
* and their first edges pump VDI several mV off its level, so the frames before standby must also follow
* a start of the reference lines. SP falls 70 us after refs' READY rises, after two frames under FVAL
* (the wake hold takes 21 us and a frame 20 us), and rises 1001 us later. The clock is stopped from 10 us
* after SP falls, when the sequencer has seen it, and each time from SP rising until READY rises: the
* sequencer holds in both. The stop points come from READY itself, so its corner spread moves the frames,
* not the figures. SP comes from a source of 1 kOhm with 10 pF on the pin (10 ns edges).
* standby_ratio: the slice's VDD current, less the pixels' own current (i(vdgnd), which flows in from the
* dump line), in standby (from 40 us after SP falls to 1 us before it rises) over that at full current
* early in the wake hold (10 to 19 us after SP rises, the same static state). post.py takes both windows
* from v(sp). wake_error_pct: the largest difference between the first frame under FVAL after waking and
* the last complete frame before standby, in % of the full swing.
* The maximum step is 250 ns: the sequencer's edges set the steps while it runs, and the millisecond of
* standby takes few steps.
* Tight tolerances: the filtered reference nodes sit behind ~1e12 Ohm and keep the transient's charge
* error of every large kick. At the defaults VCM and VDI climb ~0.025 mV a frame and the outputs jitter
* by 0.3 to 0.6 mV from frame to frame, which read 0.150% at ss_cold (doc/design-notes.md).
.option reltol=1e-4 abstol=1e-14 chgtol=1e-16 vntol=1e-8
.include benches/slice.inc
VSPSET spset 0 0
RSP spset sp 1k
CSP sp 0 10p
VTINT tintv 0 8
VRANGE rangev 0 1
IPH1 det1 dgnd 0
IPH2 det2 dgnd 50n
IPH3 det3 dgnd 20n
IPH4 det4 dgnd 500n
.csparam clock_high={vdd}
.csparam half={vdd/2}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) i(vdd) i(vddref) i(vdgnd) v(sp) v(ready)

* start: in standby until 1 us, then the clock stopped until READY
alter vclken dc = 0
stop when time > 1u
tran 10n 1600u 0 250n
alter vspset dc = $&clock_high
delete all
stop when v(ready) > $&half
resume
let fall = time[length(time) - 1] + 70u
let clock_off = fall + 10u
let wake = fall + 1001u
alter vclken dc = $&clock_high
delete all

* frames, then standby: clock stopped 10 us after SP falls
stop when time > $&fall
resume
alter vspset dc = 0
delete all
stop when time > $&clock_off
resume
alter vclken dc = 0
delete all
stop when time > $&wake
resume
alter vspset dc = $&clock_high
delete all

* wake: clock stopped until READY, then the wake hold and the first frame
stop when v(ready) > $&half
resume
let done = time[length(time) - 1] + 56u
alter vclken dc = $&clock_high
delete all
stop when time > $&done
resume

set wr_singlescale
set wr_vecnames
wrdata standby.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) i(vdd) i(vddref) i(vdgnd) v(sp)
+ v(ready)
.endc
.end
