Clustershare cluster core: capacitance that one idle cluster puts on the CBUS and VREF column lines
* The core alone with every switch open, as in a cluster of the column that is not being read: pixels on
* the dump line, reset, range, track and bottom-plate switches off, and SEL low, so that the decode keeps
* the transfer switches open. CT is high, as in the idle clusters while the column reads another one, and
* the figures with CT low follow. The reference lines and CBUS sit at their dc levels and the gate drives
* reach the core through short control lines. An ac run at 1 MHz drives CBUS, then VREF, with 1 V; each
* port's capacitance is the imaginary part of its current.
.include benches/drivers.inc
VDD vdd 0 {vdd}
VRST vrst 0 1.1
VDUMP vdump 0 1.1
VREF vref 0 dc 1.22 ac 0
VDI vdi 0 0.75
VCBUS cbus 0 dc 1.09 ac 1
* ISF: 4 uA into the column foot's diode (as in the bias block), whose gate line feeds the follower load
IISF vdd isf 4u
XISFD isf isf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
RDET1 det1 0 1G
RDET2 det2 0 1G
RDET3 det3 0 1G
RDET4 det4 0 1G
xdut vdd 0 det1 det2 det3 det4 vdi vrst vdump isf vref cbus
+ switch1 switch2 switch3 switch4 sw1b sw2b sw3b sw4b rst1b rst2 rst2b
+ vs1 vs1b vs2 vs2b bp1 bp1b bp2 bp2b ct sw swb sel cluster_core

* gate drives at their idle levels
VHI hi 0 {vdd}
VLO lo 0 0
xl1 lo switch1 ctl_line r=2k c=20f
xl2 lo switch2 ctl_line r=2k c=20f
xl3 lo switch3 ctl_line r=2k c=20f
xl4 lo switch4 ctl_line r=2k c=20f
xl5 hi sw1b ctl_line r=2k c=20f
xl6 hi sw2b ctl_line r=2k c=20f
xl7 hi sw3b ctl_line r=2k c=20f
xl8 hi sw4b ctl_line r=2k c=20f
xl9 hi rst1b ctl_line r=2k c=20f
xl10 lo rst2 ctl_line r=2k c=20f
xl11 hi rst2b ctl_line r=2k c=20f
xl12 lo vs1 ctl_line r=2k c=20f
xl13 hi vs1b ctl_line r=2k c=20f
xl14 lo vs2 ctl_line r=2k c=20f
xl15 hi vs2b ctl_line r=2k c=20f
xl16 lo bp1 ctl_line r=2k c=20f
xl17 hi bp1b ctl_line r=2k c=20f
xl18 lo bp2 ctl_line r=2k c=20f
xl19 hi bp2b ctl_line r=2k c=20f
VCT ctv 0 {vdd}
xl20 ctv ct ctl_line r=2k c=20f
xl21 lo sw ctl_line r=2k c=20f
xl22 hi swb ctl_line r=2k c=20f
xl23 lo sel ctl_line r=2k c=20f

.control
set num_threads=1
ac lin 1 1meg 1meg
let cbus_ff = -imag(i(vcbus)) / (2 * pi * 1e6) * 1e15
echo "cbus_ff = $&cbus_ff"
alter @vcbus[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
let vref_ff = -imag(i(vref)) / (2 * pi * 1e6) * 1e15
echo "vref_ff = $&vref_ff"
alter @vct[dc] = 0
ac lin 1 1meg 1meg
let vref_ct_low_ff = -imag(i(vref)) / (2 * pi * 1e6) * 1e15
echo "vref_ct_low_ff = $&vref_ct_low_ff"
alter @vref[acmag] = 0
alter @vcbus[acmag] = 1
ac lin 1 1meg 1meg
let cbus_ct_low_ff = -imag(i(vcbus)) / (2 * pi * 1e6) * 1e15
echo "cbus_ct_low_ff = $&cbus_ct_low_ff"
.endc
.end
