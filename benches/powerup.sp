Clustershare power-up and standby: the first frame after the supply rises and after 1 ms of standby (R9, R16, R17)
* VDD and IREF rise together from 0 over 40 us (5 to 45 us). The bench's own power-on reset, an RC of
* 10 us on VDD and a comparator at 90% of the final supply, releases RST_N. The sequencer then holds
* every pixel in reset until refs' READY has been high for its wake time. TINT = 8 (4 us), high range:
* pixel 1 dark, pixel 2 at 50 nA, pixel 3 at 20 nA, pixel 4 at 500 nA (saturated, so that full swing is
* OUT1 - OUT4). The photocurrents rise with the supply: the ideal sources would otherwise pull the
* unbiased detectors far below ground.
* The reference frame must start at least 0.5 ms after READY, after the lines' and detectors' slow
* settling: the clock is stopped in the reset after the first frame and restarted 0.54 ms after READY, and
* two complete frames follow the restart, the second of them the reference. SP then falls (through 1 kOhm
* and 10 pF: 10 ns edges), the clock stops 10 us later, and SP rises 1001 us after it fell. The clock
* stays stopped until READY rises again (the start-up bypass is re-armed through standby), then runs
* through the wake hold and the first frame after it.
* post.py: first_frame_error_pct, the largest difference between the first frame under FVAL and the
* reference, in % of full swing; wake_error_pct, the same for the first frame after the wake;
* standby_ratio, the slice's VDD current less the pixels' own (i(vdgnd), which flows in from the dump
* line) in standby (from 40 us after SP falls to 1 us before it rises) over that early in the wake hold
* (10 to 19 us after SP rises, the same static state at full current). The maximum step is 250 ns: the
* sequencer's edges set the steps while it runs, and the stopped clock leaves few.
.include netlists/slice.sp
.include benches/drivers.inc
* Tight tolerances: the filtered reference nodes sit behind ~1e12 Ohm and keep the transient's charge
* error of every large kick. At the defaults VCM and VDI climb ~0.025 mV a frame and the outputs jitter
* by 0.3 to 0.6 mV from frame to frame, near this row's 0.1% of full swing (doc/design-notes.md). The
* absolute tolerances carry it: reltol 1e-4 took twice as long at ss_cold and moved no figure by more than
* 0.0012% of full swing. KLU is not used: it stalls in the supply's ramp.
.option abstol=1e-14 chgtol=1e-16 vntol=1e-8
.param ramp0=5u ramp1=45u

* supply, reference current and power-on reset
VDD vdd 0 PWL(0 0 {ramp0} 0 {ramp1} {vdd})
VDDREF vddref 0 PWL(0 0 {ramp0} 0 {ramp1} {vdd})
IREF vddref iref PWL(0 0 {ramp0} 0 {ramp1} 10u)
RPOR vdd porrc 1meg
CPOR porrc 0 10p
BPOR rst_n 0 V=v(vdd)/(1+exp(-(v(porrc)-{0.9*vdd})/5m))
* SP follows the supply up, falls for the standby and rises for the wake (VSPCTL, 1 or 0)
VSPCTL spctl 0 1
BSP spd 0 V=v(vdd)*v(spctl)
RSP spd sp 1k
CSP sp 0 10p

* slice and bench loads, as benches/slice.inc
xdut vdd 0 iref sp det1 det2 det3 det4 out cbus_foot vref_foot cbus vref rst1 rst2 switch1 switch2 switch3 switch4
+ vsh1 vsh2 sw cr ct sel boost ready slice
.include benches/lines.inc
xlcbus cbus_foot cbus column_line w=0.7 c=1.6p
xlvref vref_foot vref column_line w=0.9 c=14.5p
CLOAD out 0 10p
.include benches/detectors.inc
IPH1 det1 dgnd 0
IPH2 det2 dgnd PWL(0 0 {ramp0} 0 {ramp1} 50n)
IPH3 det3 dgnd PWL(0 0 {ramp0} 0 {ramp1} 20n)
IPH4 det4 dgnd PWL(0 0 {ramp0} 0 {ramp1} 500n)

* Sequencer, as benches/sequencer.inc, except that every logic level follows the rising supply: a bridge
* at the final {vdd} would drive the slice's gates above VDD while it rises.
VTINT tintv 0 8
VRANGE rangev 0 1
.include benches/sequencer_inputs.inc
aseq [d_ready d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sp d_range d_rstn d_clk]
+ [d_sel d_boost d_fval d_ct d_cr d_sw d_vsh2 d_vsh1 d_s4 d_s3 d_s2 d_s1 d_rst2 d_rst1] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
aseq_out [d_rst1 d_rst2 d_s1 d_s2 d_s3 d_s4 d_vsh1 d_vsh2 d_sw d_cr d_ct d_fval d_sel d_boost]
+ [frst1 frst2 fswitch1 fswitch2 fswitch3 fswitch4 fvsh1 fvsh2 fsw fcr fct ffval fsel fboost] seq_dac
BL1 drst1 0 V=v(frst1)*v(vdd)/{vdd}
BL2 drst2 0 V=v(frst2)*v(vdd)/{vdd}
BL3 dswitch1 0 V=v(fswitch1)*v(vdd)/{vdd}
BL4 dswitch2 0 V=v(fswitch2)*v(vdd)/{vdd}
BL5 dswitch3 0 V=v(fswitch3)*v(vdd)/{vdd}
BL6 dswitch4 0 V=v(fswitch4)*v(vdd)/{vdd}
BL7 dvsh1 0 V=v(fvsh1)*v(vdd)/{vdd}
BL8 dvsh2 0 V=v(fvsh2)*v(vdd)/{vdd}
BL9 dsw 0 V=v(fsw)*v(vdd)/{vdd}
BL10 dcr 0 V=v(fcr)*v(vdd)/{vdd}
BL11 dct 0 V=v(fct)*v(vdd)/{vdd}
BL12 fval 0 V=v(ffval)*v(vdd)/{vdd}
BL13 dsel 0 V=v(fsel)*v(vdd)/{vdd}
BL14 dboost 0 V=v(fboost)*v(vdd)/{vdd}
xlines drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct
+ rst1 rst2 switch1 switch2 switch3 switch4 vsh1 vsh2 sw cr ct control_lines
xlsel dsel sel ctl_line
xlboost dboost boost ctl_line r=1k c=0.2p

* The first frame's reads end about 44 us after READY. The clock stops in the next reset (RST1 high:
* every pixel held in reset or dump, as in the wake hold), so no pixel integrates through the pause: RST1
* rises on a rising edge (a slot has an even number of half cycles) and the gate closes on the falling edge
* after it. The restart lets the clock through from its next falling edge, on the clock's own grid; the
* frame paused in and the two after it take 57 us.
.csparam clock_high={vdd}
.csparam half={vdd/2}
.control
set num_threads=1
save v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(vdd) v(rst_n) v(ready) v(sp) i(vdd) i(vdgnd)
stop when v(ready) > $&half
tran 10n 2500u 0 250n
let ready_at = time[length(time) - 1]
let first_done = ready_at + 48u
let restart = ready_at + 540u
let fall = restart + 60u
let clock_off = fall + 10u
let wake = fall + 1001u
delete all

* pause in a reset
stop when time > $&first_done
resume
delete all
stop when v(rst1) > $&half
resume
alter vclken dc = 0
delete all
stop when time > $&restart
resume

* restart, then standby
alter vclken dc = $&clock_high
delete all
stop when time > $&fall
resume
alter vspctl dc = 0
delete all
stop when time > $&clock_off
resume
alter vclken dc = 0
delete all
stop when time > $&wake
resume
alter vspctl dc = 1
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
wrdata powerup.dat v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) v(vdd) v(rst_n) v(ready) v(sp)
+ i(vdd) i(vdgnd)
.endc
.end
