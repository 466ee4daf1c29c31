Clustershare settling: a 0.5 V column output step through the real transfer switches and VREF
* Column stage (OTA, Cf, CR, refs) and bias with the cluster's own pixel, sample and transfer path, loads
* as in the slice: 2.5 pF on CBUS and 3.5 pF on the VREF line, 10 pF on OUT (issue 4, case 1).
* Csh1 is charged through the real chain: INT is reset to VRST until 1 us, then pixel 1 integrates the
* current ipix for 4 us and VSH1 opens at 5 us (the sample). CR stays closed until 5.5 us, a gap of half a
* cycle, then CT is held for 1.5 us, well past 250 ns, so that the step's final value is seen.
* Run 1 measures the step for ipix = 200 nA; run 2 scales ipix to a 0.5 V step.
* settle_ns: from CT rising until OUT stays within 0.1% of the step around its final value (OUT at 1.45 us
* after CT). static_error_pct: the final step against the ideal (Csh/Cf) x ((VREF - CBUS) - (T1 - B1)),
* the charge that the transfer moves, with Csh = Cf drawn alike. vref_err_uv: VREF's distance from its
* final value 250 ns after CT rises.
.param ipix=200n
.include netlists/column.sp
.include netlists/cluster.sp
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
xcol vdd 0 cbus out iota irefs cr vrst vdump vdi vcm vref column
xclu vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw ct
+ cluster
IPIX det1 0 {ipix}
CBUSL cbus 0 2.5p
CVREFL vref 0 3.5p
CLOAD out 0 10p
.include benches/detectors.inc
VRST1 rst1 0 PWL(0 {vdd} 1u {vdd} 1.0005u 0)
VRST2 rst2 0 {vdd}
VS1 s1 0 {vdd}
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VVSH1 vsh1 0 PWL(0 {vdd} 5u {vdd} 5.0005u 0)
VVSH2 vsh2 0 0
VSW sw 0 0
VCR cr 0 PWL(0 {vdd} 5.5u {vdd} 5.5005u 0)
VCT ct 0 PWL(0 0 5.75u 0 5.7505u {vdd} 7.25u {vdd} 7.2505u 0)
.control
set num_threads=1
save v(out) v(vref) v(xclu.xcore.t1) v(xclu.xcore.b1) v(cbus)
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
.endc
.end
