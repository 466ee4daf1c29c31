Clustershare model: block runs of the cluster, column stage and bias for the model's fits
* model/bench.py fills in @HEADER@, @NETLIST@ and @ROOT@ and flattens the project's includes.
* The blocks as the settling bench builds them: the cluster at the far end of the column's lines, 10 pF
* on OUT, the detector model on DET1..4, every control through its driver and line. Pixel 1 is read from
* Csh1. VPIX sits between DET1 and its detector, so i(vpix) is the DI device's own current (photocurrent
* plus the detector's shunt current).
* Each transient, as in the sequencer's slot: INT reset with pixel 1 on the dump line until 1 us, INT free
* for half a cycle, pixel 1 joins INT and Csh1 tracks at tj = 1.25 us, VSH1 falls at ts = tj + tint (the
* sample), then pixel 1 to the dump line and INT reset from ts + 0.25 us to ts + 0.75 us, CR from the start
* until ts + 1.5 us, CT from ts + 1.75 us for tct. BOOST runs from each reset through the join that follows
* it, as in the sequencer's slot where no read comes before the join (h = 1 .. 4); the first reset, the
* run's start, is boosted throughout. At t = 0 pixel 1 is on INT, for the DI device's operating points.
.param ipix=0 tint=4u tct=250n rng=1
.param tj=1.25u ts={tj + tint}
.include @HEADER@
.include @NETLIST@
.include netlists/column.sp
.include netlists/cluster.sp
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
xcol vdd 0 cbus_foot out iota irefs cr boost vrst vdump vdi vcm vref_foot vdd ready column
xclu vdd 0 det1p det2 det3 det4 vdi vrst vdump isf vcm vref cbus rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw ct
+ sel cluster
VPIX det1p det1 0
IPIX det1 dgnd {ipix}
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p
.include benches/detectors.inc
.include benches/drivers.inc

* controls
VRST1 drst1 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 {ts + 0.25u} 0 {ts + 0.251u} {vdd} {ts + 0.75u} {vdd}
+ {ts + 0.751u} 0)
VRST2 drst2 0 PWL(0 {vdd} 1u {vdd} 1.001u {vdd*rng})
VS1 ds1 0 PWL(0 {vdd} 1n {vdd} 2n 0 {tj} 0 {tj + 1n} {vdd} {ts + 0.25u} {vdd} {ts + 0.251u} 0)
VS2 ds2 0 0
VS3 ds3 0 0
VS4 ds4 0 0
VVSH1 dvsh1 0 PWL(0 0 {tj} 0 {tj + 1n} {vdd} {ts} {vdd} {ts + 1n} 0)
VVSH2 dvsh2 0 0
VSW dsw 0 0
VCR dcr 0 PWL(0 {vdd} {ts + 1.5u} {vdd} {ts + 1.501u} 0)
VCT dct 0 PWL(0 0 {ts + 1.75u} 0 {ts + 1.751u} {vdd} {ts + 1.75u + tct} {vdd} {ts + 1.751u + tct} 0)
VBOOST dboost 0 PWL(0 {vdd} {tj + 0.25u} {vdd} {tj + 0.251u} 0 {ts + 0.25u} 0 {ts + 0.251u} {vdd}
+ {ts + 1.25u} {vdd} {ts + 1.251u} 0)
xlboost dboost boost ctl_line r=1k c=0.2p
xlines drst1 drst2 ds1 ds2 ds3 ds4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw cr ct control_lines
VSEL dsel 0 {vdd}
xlsel dsel sel ctl_line
* Gear integration: the trapezoidal rule rings in the current of the detector's capacitor, and the fits
* integrate i(vpix).
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xclu.xcore.int) v(xclu.xcore.t1) v(xclu.xcore.b1) v(vrst) v(vref) v(vcm) v(cbus) v(out) v(det1)
+ v(rst1) v(vsh1) v(cr) v(ct) i(vpix)

* DI device: the detector node against the DI's current, INT held at VRST by RST1
foreach current 0 10p 30p 100p 300p 1n 3n 10n 30n 100n 300n
  alter ipix dc = $current
  op
  let vdet = v(det1)
  let idi = i(vpix)
  echo "di_point $current $&vdet $&idi"
  destroy all
end

* dark, 4 us
alterparam ipix = 0
alterparam tint = 4u
alterparam tct = 250n
reset
tran 10n 7.35u 0 20n
wrdata model_dark.dat v(xclu.xcore.int) v(xclu.xcore.t1) v(xclu.xcore.b1) v(vrst) v(vref) v(vcm) v(cbus)
+ v(out) v(det1) v(rst1) v(vsh1) v(cr) v(ct) i(vpix)
destroy all

* 100 nA, 4 us, CT held 1.5 us for the column's static gain
alterparam ipix = 100n
alterparam tct = 1.5u
reset
tran 10n 8.6u 0 20n
wrdata model_gain.dat v(xclu.xcore.int) v(xclu.xcore.t1) v(xclu.xcore.b1) v(vrst) v(vref) v(vcm) v(cbus)
+ v(out) v(det1) v(rst1) v(vsh1) v(cr) v(ct) i(vpix)
destroy all

* 120 nA, 14 us: INT from reset to its floor, the follower over INT's range, the saturated output
alterparam ipix = 120n
alterparam tint = 14u
alterparam tct = 250n
reset
tran 10n 17.35u 0 20n
wrdata model_ramp.dat v(xclu.xcore.int) v(xclu.xcore.t1) v(xclu.xcore.b1) v(vrst) v(vref) v(vcm) v(cbus)
+ v(out) v(det1) v(rst1) v(vsh1) v(cr) v(ct) i(vpix)
destroy all

* low range, 100 nA, 3 us
alterparam ipix = 100n
alterparam tint = 3u
alterparam rng = 0
reset
tran 10n 6.35u 0 20n
wrdata model_low.dat v(xclu.xcore.int) v(xclu.xcore.t1) v(xclu.xcore.b1) v(vrst) v(vref) v(vcm) v(cbus)
+ v(out) v(det1) v(rst1) v(vsh1) v(cr) v(ct) i(vpix)
echo "blocks_done = 1"
.endc
.end
