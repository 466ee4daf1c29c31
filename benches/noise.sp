Clustershare read noise: sampled noise of each phase, referred to OUT (architecture "Budgets", R13)
* The slice as the settling and loop benches build it: bias, the column stage (refs, OTA, Cf, CR) of
* netlists/column.sp and the cluster, at the far end of the column's lines (benches/lines.inc), 10 pF on
* OUT and the detector model (1 GOhm || 500 fF) on DET1..4. Controls are held by 0/vdd sources behind their drivers and
* lines (benches/drivers.inc), one configuration a phase of the read of pixel 1 (on Csh1) while pixel 2
* integrates (on Csh2), high range (RST2 closed).
* A switch that opens freezes the noise of the node it leaves: each term is the .noise of that node
* integrated from fmin to fmax (kT/C comes out of the integral; no capacitance is typed in), then
* referred to OUT with a gain that an .ac run of this deck measures at fgain in the configuration that
* carries it to OUT:
*   int_reset: v(INT) with RST1 (and RST2) closed and pixel 1 joined; x follower-and-track gain
*     (INT -> across Csh1, tracking configuration) x transfer gain (VREF -> OUT, transfer configuration).
*     This is kT/Cint1 and not kT/(Cint1+Cint2): RST2 stays closed while the pixel integrates, so the
*     split of INT's frozen charge between Cint1 and Cint2 keeps moving with RST2's own noise; the
*     variance at the sample is what INT holds while reset (equipartition). VRST's noise is frozen too.
*   track: v(T1,B1) with VSH1 and BP1 closed, RST1 open, pixel 1 selected; the noise across Csh1 when BP1
*     opens; x transfer gain. INT is held at the reset level for dc and ac-grounded here (CHOLD): its own
*     noise is the int_reset term and the DI and detector current it integrates is signal shot noise.
*   cr_release: CR closed, CT open. Opening CR freezes the column line's charge Cp x v(CBUS) + Cf x
*     (v(CBUS) - v(OUT)), where Cp is everything on CBUS but Cf; the transfer returns CBUS to VCM and puts
*     that charge on Cf: OUT moves by -(NG x v(CBUS) - v(OUT)), with NG = 1 + Cp/Cf the noise gain of the
*     hold configuration (CR and CT open), measured as OUT/VCM there. EFR makes NG x v(CBUS) so that
*     .noise integrates v(EFR, OUT) with the correlation of the two nodes kept. cr_cbus_uv is v(CBUS) alone.
*   transfer: v(OUT) with CT closed (SW low: Csh1 between VREF and CBUS), CR open; sampled when CT opens.
* The terms are taken as uncorrelated (root sum of squares), which overstates noise that is slower than
* the slot and common to several phases (the OTA's, and VCM's: CR then CT double-samples them).
* Band: fmin = 10 Hz (slower noise is drift across frames, not read noise) to fmax = 5 GHz; gains at
* fgain = 1 kHz, where the dc paths are open and the loops have long settled. Bench-only elements: the dc path EFB/LFB that holds
* CBUS = OUT at dc (open above millihertz, as in the loop bench; no noise), EHOLD/LHOLD/CHOLD at INT, the
* ac current probes IVREF and IVCM (zero but in the gain runs), VNIN (the .noise input, unused).
* Figures (uV rms at OUT unless named): read_noise_uv, int_reset_uv, track_uv, cr_release_uv,
* transfer_uv; node values int_node_uv (INT), track_csh_uv (across Csh1), cr_cbus_uv (CBUS);
* gains sf_gain, xfer_gain, cr_ng; vcm_line_uv and vref_line_uv, the two lines' noise in the transfer
* configuration (information for refs); noise_ok = 1 when every analysis gave a positive figure and every
* gain is in its range, and read_noise_uv is printed only then.
.include netlists/column.sp
.include netlists/cluster.sp
.option sparse
VDD vdd 0 {vdd}
VDDREF vddref 0 {vdd}
IREF vddref iref 10u
xbias vdd 0 iref vdd iota irefs isf bias
* the column drivers' boost follows the bench's RST1
xcol vdd 0 cbus_foot out iota irefs cr rst1 vrst vdump vdi vcm vref_foot vdd ready column
xclu vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vcm vref cbus rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw ct
+ sel cluster
* bench loads
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p
.include benches/detectors.inc
* control levels (0/vdd), set per phase in .control, through each line's driver
.include benches/drivers.inc
VRST1 drst1 0 0
VRST2 drst2 0 {vdd}
VS1 ds1 0 0
VS2 ds2 0 0
VS3 ds3 0 0
VS4 ds4 0 0
VVSH1 dvsh1 0 0
VVSH2 dvsh2 0 0
VSW dsw 0 0
VCR dcr 0 0
VCT dct 0 0
xlines drst1 drst2 ds1 ds2 ds3 ds4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 s1 s2 s3 s4 vsh1 vsh2 sw cr ct control_lines
VSEL dsel 0 {vdd}
xlsel dsel sel ctl_line
* dc path CBUS = OUT (noiseless, open above ~1 mHz): the floating column line gets a dc level
EFB fbdc 0 out 0 1
LFB fbdc cbus_foot 1e15
* INT held at the reset level for dc while RST1 is open; CHOLD (1 F, or 1 aF while reset) ac-grounds it
EHOLD hint 0 vrst 0 1
LHOLD hint xclu.xcore.int 1e15
CHOLD xclu.xcore.int hg 1
VHG hg 0 0 ac 0
* frozen column-line charge over Cf: v(efr) = NG x v(CBUS); .noise of v(efr, out)
EFR efr 0 cbus_foot 0 1
* ac probes for the gains and the .noise input
IVREF 0 vref_foot 0 ac 0
IVCM 0 vcm 0 ac 0
VNIN nin 0 0 ac 1
.control
set num_threads=1
option sparse
* integration band of the sampled noise and the frequency of the gain runs
set fmin = 10
set fmax = 5g
set fgain = 1k
let vddv = @vdd[dc]
* every result starts at 0: an analysis that fails leaves it there, noise_ok = 0 and no read_noise_uv
set int_node = 0
set track_csh = 0
set cr_rel = 0
set cr_cbus = 0
set xfer_out = 0
set xfer_vcm = 0
set xfer_vref = 0
set sf_gain = 0
set xfer_gain = 0
set cr_ng = 0

* ---- 1. INT reset: RST1, RST2 closed, pixel 1 joined, tracking on Csh1 ----
alter vrst1 dc = $&vddv
alter vs1 dc = $&vddv
alter vvsh1 dc = $&vddv
alter chold 1e-18
noise v(xclu.xcore.int) vnin dec 20 $fmin $fmax
set int_node = "$&onoise_total"
destroy all

* ---- 2. tracking: RST1 open, INT held; follower gain, then noise across Csh1 ----
alter vrst1 dc = 0
alter chold 1
alter vhg acmag = 1
ac lin 1 $fgain $fgain
let g = abs((v(xclu.xcore.t1) - v(xclu.xcore.b1)) / v(xclu.xcore.int))
set sf_gain = "$&g"
destroy all
alter vhg acmag = 0
noise v(xclu.xcore.t1, xclu.xcore.b1) vnin dec 20 $fmin $fmax
set track_csh = "$&onoise_total"
destroy all

* ---- 3. hold (CR, CT open; pixel 2 integrates on Csh2): noise gain OUT/VCM ----
alter vs1 dc = 0
alter vvsh1 dc = 0
alter vs2 dc = $&vddv
alter vvsh2 dc = $&vddv
alter ivcm acmag = 1
ac lin 1 $fgain $fgain
let g = abs(v(out) / v(vcm))
set cr_ng = "$&g"
destroy all
alter ivcm acmag = 0

* ---- 4. CR phase: CR closed, OTA in unity feedback with CBUS ----
alter vcr dc = $&vddv
alter @efr[gain] = $cr_ng
noise v(efr, out) vnin dec 20 $fmin $fmax
set cr_rel = "$&onoise_total"
destroy all
noise v(cbus_foot) vnin dec 20 $fmin $fmax
set cr_cbus = "$&onoise_total"
destroy all

* ---- 5. transfer: CR open, CT closed, SW low (Csh1); gain VREF -> OUT, then OUT noise ----
alter vcr dc = 0
alter vct dc = $&vddv
alter ivref acmag = 1
ac lin 1 $fgain $fgain
let g = abs(v(out) / v(vref_foot))
set xfer_gain = "$&g"
destroy all
alter ivref acmag = 0
noise v(out) vnin dec 20 $fmin $fmax
set xfer_out = "$&onoise_total"
destroy all
* the two lines' own noise in this configuration (for refs; not a term: VCM and VREF are in transfer_uv)
noise v(vcm) vnin dec 20 $fmin $fmax
set xfer_vcm = "$&onoise_total"
destroy all
noise v(vref_foot) vnin dec 20 $fmin $fmax
set xfer_vref = "$&onoise_total"
destroy all

* ---- figures ----
let sf_gain = $sf_gain
let xfer_gain = $xfer_gain
let cr_ng = $cr_ng
let int_node_uv = $int_node * 1e6
let track_csh_uv = $track_csh * 1e6
let cr_cbus_uv = $cr_cbus * 1e6
let int_reset_uv = int_node_uv * sf_gain * xfer_gain
let track_uv = track_csh_uv * xfer_gain
let cr_release_uv = $cr_rel * 1e6
let transfer_uv = $xfer_out * 1e6
let vcm_line_uv = $xfer_vcm * 1e6
let vref_line_uv = $xfer_vref * 1e6
let read_noise_uv = sqrt(int_reset_uv^2 + track_uv^2 + cr_release_uv^2 + transfer_uv^2)
let noise_ok = 1
if int_node_uv <= 0 | track_csh_uv <= 0 | cr_cbus_uv <= 0 | cr_release_uv <= 0 | transfer_uv <= 0 | vcm_line_uv <= 0 | vref_line_uv <= 0
  let noise_ok = 0
end
if sf_gain <= 0.5 | sf_gain >= 1.1 | xfer_gain <= 0.5 | xfer_gain >= 1.5 | cr_ng <= 1 | cr_ng >= 10
  let noise_ok = 0
end
echo "sf_gain = $&sf_gain"
echo "xfer_gain = $&xfer_gain"
echo "cr_ng = $&cr_ng"
echo "int_node_uv = $&int_node_uv"
echo "track_csh_uv = $&track_csh_uv"
echo "cr_cbus_uv = $&cr_cbus_uv"
echo "int_reset_uv = $&int_reset_uv"
echo "track_uv = $&track_uv"
echo "cr_release_uv = $&cr_release_uv"
echo "transfer_uv = $&transfer_uv"
echo "vcm_line_uv = $&vcm_line_uv"
echo "vref_line_uv = $&vref_line_uv"
echo "noise_ok = $&noise_ok"
if noise_ok > 0.5
  echo "read_noise_uv = $&read_noise_uv"
end
.endc
.end
