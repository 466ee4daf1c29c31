Clustershare loop: loop gain of the column stage in its charge-transfer and reset configurations
* The column stage as the slice builds it: the bias block, refs, the OTA and column_feedback (Cf, the CR
* gate and its inverter) of netlists/column.sp, with the cluster at the far end of the column's lines
* (benches/lines.inc: CBUS 1.6 pF, the VREF line 14.5 pF) and 10 pF on OUT. The loop closes inside the
* column cell, so the bench builds the stage from the same subcircuits and breaks it between the column
* line's foot and the OTA's inverting input with Middlebrook's voltage and current injections.
* Transfer (CT high, SW low, CR open): Csh1 sits between VREF and the column line through the real XFER1
* gates. A dc-only path (1e15 H) holds OUT at the dark level (vshift = 0) and at VCM - 0.5 V
* (vshift = 0.5), the two ends of the output range (R4, R11).
* Reset (CR high, CT low): unity feedback through the CR gate, XFER open (R15). The dc path stays in at
* vshift = 0, where it agrees with the CR gate and carries no current.
* Figures: pm_deg, ugf_mhz and gain_db (the OTA's open-loop gain at 10 Hz), each the worse end of the
* transfer, with each end's; pm_reset_deg and ugf_reset_mhz.
.include netlists/column.sp
.include netlists/cluster.sp
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
xrefs vdd 0 irefs vdd toprf vdi vcm vref_foot ready refs
xdrv vdd 0 irefs toprf lo vdd ready vrst vdump column_drivers
xota vdd 0 vcm inm out iota ota
xfb vdd 0 out cbus_foot cr column_feedback
xclu vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus lo lo lo lo lo lo lo lo lo ct vdd
+ cluster
VLO lo 0 0
VCR cr 0 0
VCT ct 0 {vdd}
.include benches/detectors.inc
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p

* dc-only path: CBUS = OUT + vshift, so the loop holds OUT at VCM - vshift
EFB fbdc out vdd 0 0
VSHIFT fbdc2 fbdc 0
LBIG fbdc2 cbus_foot 1e15

* injections at the break between the line and the OTA's inverting input
VINJ inm cbus_foot 0 ac 1
IINJ 0 cbus_foot 0 ac 0

.control
set num_threads=1
let vddv = @vdd[dc]

* transfer, dark end
op
let vout = v(out)
set vout_dark = "$&vout"
ac dec 20 10 1g
let tv = -v(cbus_foot)/v(inm)
let a = -v(out)/v(inm)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinj)
let ti = (1 - ix)/ix
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf0 when tdb=0
meas ac ph0 find tph at=ugf0
let adb = db(ac1.a)
meas ac gain0 find adb at=10

* transfer, OUT at VCM - 0.5 V
alter vshift dc = 0.5
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
op
let vout = v(out)
set vout_low = "$&vout"
ac dec 20 10 1g
let tv = -v(cbus_foot)/v(inm)
let a = -v(out)/v(inm)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinj)
let ti = (1 - ix)/ix
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf1 when tdb=0
meas ac ph1 find tph at=ugf1
let adb = db(ac3.a)
meas ac gain1 find adb at=10

* reset: CR closed, XFER open
alter vshift dc = 0
alter vcr dc = $&vddv
alter vct dc = 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
op
let vout = v(out)
set vout_reset = "$&vout"
ac dec 20 10 1g
let tv = -v(cbus_foot)/v(inm)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinj)
let ti = (1 - ix)/ix
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf2 when tdb=0
meas ac ph2 find tph at=ugf2

* figures
let pm_dark_deg = 180 + ac2.ph0
let pm_low_deg = 180 + ac4.ph1
let pm_deg = min(pm_dark_deg, pm_low_deg)
let ugf_mhz = min(ac2.ugf0, ac4.ugf1)/1e6
let gain_dark_db = ac2.gain0
let gain_low_db = ac4.gain1
let gain_db = min(gain_dark_db, gain_low_db)
let pm_reset_deg = 180 + ph2
let ugf_reset_mhz = ugf2/1e6
let vout_dark_v = $vout_dark
let vout_low_v = $vout_low
let vout_reset_v = $vout_reset
print vout_dark_v vout_low_v vout_reset_v pm_dark_deg pm_low_deg pm_deg ugf_mhz gain_dark_db gain_low_db gain_db
print pm_reset_deg ugf_reset_mhz
.endc
.end
