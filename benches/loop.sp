Clustershare loop: loop gain of the column stage in its charge-transfer configuration
* The transfer as the slice makes it: the bias block, refs, the OTA, Cf and the open CR switch of
* netlists/column.sp, and the cluster with CT high and SW low, so Csh1 sits between VREF and the column
* line through the real XFER1 gates; 2.5 pF on CBUS and 3.5 pF on the VREF line, 10 pF on OUT.
* The loop closes inside the column cell, so Cf and the CR gate are repeated here to break it: keep them
* equal to netlists/column.sp. The loop is broken between the column line and the OTA's inverting input
* by Middlebrook's voltage and current injections; a dc-only path (1e15 H) holds OUT at the dark level
* (vshift = 0) and at VCM - 0.5 V (vshift = 0.5), the two ends of the output range (R4, R11).
* Figures: pm_deg, ugf_mhz (the worse end), gain_db (the OTA's open-loop gain at 10 Hz, the worse end),
* and each end's.
.include netlists/column.sp
.include netlists/cluster.sp
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
xrefs vdd 0 irefs vrst vdump vdi vcm vref refs
xota vdd 0 vcm inm out iota ota
xcf out cbus sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcrn cbus 0 out 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xcrp cbus vdd out vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xclu vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus lo lo lo lo lo lo lo lo lo vdd
+ cluster
VLO lo 0 0
.include benches/detectors.inc
CLINE cbus 0 2.5p
CVREF vref 0 3.5p
CLOAD out 0 10p
* dc-only path: CBUS = OUT + vshift, so the loop holds OUT at VCM - vshift
EFB fbdc out vdd 0 0
VSHIFT fbdc2 fbdc 0
LBIG fbdc2 cbus 1e15
* injections at the break between the line and the OTA's inverting input
VINJ inm cbus 0 ac 1
IINJ 0 cbus 0 ac 0
.control
set num_threads=1
* --- dark end ---
op
let vout_dark = v(out)
ac dec 20 10 1g
let tv = -v(cbus)/v(inm)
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
* --- low end: OUT at VCM - 0.5 V ---
alter vshift dc = 0.5
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
op
let vout_low = v(out)
ac dec 20 10 1g
let tv = -v(cbus)/v(inm)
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
* --- figures ---
let pm_dark_deg = 180 + ac2.ph0
let pm_low_deg = 180 + ph1
let pm_deg = min(pm_dark_deg, pm_low_deg)
let ugf_mhz = min(ac2.ugf0, ugf1)/1e6
let gain_dark_db = ac2.gain0
let gain_low_db = gain1
let gain_db = min(gain_dark_db, gain_low_db)
let vout_dark_v = op1.vout_dark
let vout_low_v = op2.vout_low
print vout_dark_v vout_low_v pm_dark_deg pm_low_deg pm_deg ugf_mhz gain_dark_db gain_low_db gain_db
.endc
.end
