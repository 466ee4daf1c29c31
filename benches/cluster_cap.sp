Clustershare cluster core: high-range integration capacitance at INT from a known injection current
* The core alone, high range (RST2 closed), pixel 1 on INT, the others on the dump line. The reference
* lines are bench sources at their typical levels, ISF is 4 uA into a diode as at the column foot, and
* the local gate drives reach the core through short control lines. INT is reset until 2 us; then 200 nA drawn from DET1 through the
* injection device discharges it. c_high_pf is that current over INT's slope between 0.1 V and 0.4 V
* below its level at 2.5 us (the reset pedestal settled); sf_gain is SBUS's slope over INT's there.
.include benches/drivers.inc
VDD vdd 0 {vdd}
VRST vrst 0 1.1
VDUMP vdump 0 1.1
VREF vref 0 1.22
VDI vdi 0 0.75
VCBUS cbus 0 1.09
* ISF: 4 uA into the column foot's diode (as in the bias block), whose gate line feeds the follower load
IISF vdd isf 4u
XISFD isf isf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
VPIX det1 detm 0
IPIX detm 0 200n
RDET2 det2 0 1G
RDET3 det3 0 1G
RDET4 det4 0 1G
xdut vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vref cbus
+ switch1 switch2 switch3 switch4 sw1b sw2b sw3b sw4b rst1b rst2 rst2b
+ vs1 vs1b vs2 vs2b bp1 bp1b bp2 bp2b ct sw swb sel cluster_core

* gate drives: pixel 1 selected, reset released at 2 us, range high, sample switches off, cluster not
* selected for a read
VHI hi 0 {vdd}
VLO lo 0 0
VRST1B rst1bv 0 PWL(0 0 2u 0 2.002u {vdd})
xl1 hi switch1 ctl_line r=2k c=20f
xl2 lo switch2 ctl_line r=2k c=20f
xl3 lo switch3 ctl_line r=2k c=20f
xl4 lo switch4 ctl_line r=2k c=20f
xl5 lo sw1b ctl_line r=2k c=20f
xl6 hi sw2b ctl_line r=2k c=20f
xl7 hi sw3b ctl_line r=2k c=20f
xl8 hi sw4b ctl_line r=2k c=20f
xl9 rst1bv rst1b ctl_line r=2k c=20f
xl10 hi rst2 ctl_line r=2k c=20f
xl11 lo rst2b ctl_line r=2k c=20f
xl12 lo vs1 ctl_line r=2k c=20f
xl13 hi vs1b ctl_line r=2k c=20f
xl14 lo vs2 ctl_line r=2k c=20f
xl15 hi vs2b ctl_line r=2k c=20f
xl16 lo bp1 ctl_line r=2k c=20f
xl17 hi bp1b ctl_line r=2k c=20f
xl18 lo bp2 ctl_line r=2k c=20f
xl19 hi bp2b ctl_line r=2k c=20f
xl20 lo ct ctl_line r=2k c=20f
xl21 lo sw ctl_line r=2k c=20f
xl22 hi swb ctl_line r=2k c=20f
xl23 lo sel ctl_line r=2k c=20f

.control
set num_threads=1
save v(xdut.int) v(xdut.sbus) i(vpix)
tran 2n 8u 0 5n
meas tran vstart find v(xdut.int) at=2.5u
let va = vstart - 0.1
let vb = vstart - 0.4
meas tran ta when v(xdut.int)=$&va fall=1
meas tran tb when v(xdut.int)=$&vb fall=1
meas tran sa find v(xdut.sbus) at=ta
meas tran sb find v(xdut.sbus) at=tb
meas tran ipix avg i(vpix) from=ta to=tb
let c_high_pf = ipix * (tb - ta) / 0.3 * 1e12
let sf_gain = (sa - sb) / 0.3
echo "c_high_pf = $&c_high_pf"
echo "sf_gain = $&sf_gain"
.endc
.end
