Clustershare settling: a 0.5 V column output step through the real transfer switches and VREF
* Column stage (OTA, Cf, CR, refs) and bias with the cluster's own pixel, sample and transfer path, loads
* as in the slice: the cluster at the far end of the column's lines (benches/lines.inc), 10 pF on OUT.
* Every control reaches the slice through its driver and line (benches/drivers.inc) from a 1 ns edge, as
* the sequencer's do.
* Csh1 is charged through the real chain: INT is reset to VRST until 1 us, then pixel 1 integrates the
* current ipix for 4 us and VSH1 opens at 5 us (the sample). CR stays closed until 5.5 us, a gap of half a
* cycle, then CT is held for 1.5 us, well past 250 ns, so that the step's final value is seen.
* Run 1 measures the step for ipix = 200 nA; run 2 scales ipix to a 0.5 V step.
* settle_ns: from CT rising at its driver until OUT stays within 0.1% of the step around its final value
* (OUT at 1.45 us after CT). static_error_pct: the final step against the ideal (Csh/Cf) x ((VREF - CBUS)
* - (T1 - B1)), the charge that the transfer moves, with Csh = Cf drawn alike. vref_err_uv: VREF's
* distance from its final value 250 ns after CT rises. dark_offset_mv: OUT after CR opens, less VCM.
.param ipix=200n
.include netlists/column.sp
.include netlists/cluster.sp
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
* the column drivers' boost follows the bench's RST1
xcol vdd 0 cbus_foot out iota irefs cr rst1 vrst vdump vdi vcm vref_foot vdd ready column
xclu vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw ct
+ sel cluster
IPIX det1 0 {ipix}
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p
.include benches/detectors.inc
.include benches/drivers.inc

* controls: 1 ns edges into each line's driver
VRST1 drst1 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VRST2 drst2 0 {vdd}
VS1 ds1 0 {vdd}
VS2 ds2 0 0
VS3 ds3 0 0
VS4 ds4 0 0
VVSH1 dvsh1 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
VVSH2 dvsh2 0 0
VSW dsw 0 0
VCR dcr 0 PWL(0 {vdd} 5.5u {vdd} 5.501u 0)
VCT dct 0 PWL(0 0 5.75u 0 5.751u {vdd} 7.25u {vdd} 7.251u 0)
xlines drst1 drst2 ds1 ds2 ds3 ds4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw cr ct control_lines
VSEL dsel 0 {vdd}
xlsel dsel sel ctl_line
.control
set num_threads=1
save v(out) v(vref) v(vcm) v(xclu.xcore.t1) v(xclu.xcore.b1) v(cbus)
tran 0.2n 7.25u 0 2n
meas tran out0 find v(out) at=5.74u
meas tran outf find v(out) at=7.2u
let step1 = out0 - outf
let ipix2 = 200e-9 * 0.5 / step1
alterparam ipix = $&ipix2
reset
tran 0.2n 7.25u 0 2n
meas tran t1held find v(xclu.xcore.t1) at=5.74u
meas tran out0 find v(out) at=5.74u
meas tran outf find v(out) at=7.2u
meas tran vreff find v(vref) at=7.2u
meas tran b1held find v(xclu.xcore.b1) at=5.74u
meas tran cbusf find v(cbus) at=7.2u
meas tran vcm0 find v(vcm) at=5.74u
meas tran vref250 find v(vref) at=6.0u
let step = out0 - outf
let band = 1e-3 * abs(step)
let dev = abs(v(out) - outf)
* the last time OUT is outside the band, searched backwards from the end of CT
meas tran tlast when dev=$&band cross=last from=5.75u to=7.2u
let settle_ns = (tlast - 5.75u) * 1e9
let ideal = (vreff - cbusf) - (t1held - b1held)
let static_error_pct = (step - ideal) / ideal * 100
let vref_err_uv = abs(vref250 - vreff) * 1e6
echo "step_v = $&step"
echo "settle_ns = $&settle_ns"
echo "static_error_pct = $&static_error_pct"
echo "vref_err_uv = $&vref_err_uv"
let dark_offset_mv = (out0 - vcm0) * 1e3
echo "dark_offset_mv = $&dark_offset_mv"
.endc
.end
