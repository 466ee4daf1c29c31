* ota: folded-cascode OTA of the Clustershare column stage. NMOS input pair, PMOS folding sources,
* PMOS cascodes, NMOS cascode sinks (low-voltage cascode mirror) for a single-ended output.
* It runs in two loops: the charge transfer (beta ~0.16 with the column's lines, 6 to 7 MHz) and the reset,
* where CR closes Cf and the loop runs at unity feedback through the CR gate (~28 to 37 MHz, R15).
* The reset loop sets the folded nodes' poles: the mirror-side cascode is short and narrow, the output
* cascode keeps L = 1 for the gain (>= 72 dB from OUT = VCM down to VCM - 0.5 V, with only ~0.5 V
* above OUT at 1.62 V, R4 R11).
* Currents: tail 290 uA (145 uA a side), folding sources 185 uA, folded branches 40 uA, bias 15 uA.
* IOTA: 10 uA pushed in by the bias block (PMOS from VDD) into the diode XMB0; every bias is made here.
* Ratios are counted in identical fingers (NMOS W=4 L=1 at 5 uA, PMOS W=10 L=1 at 5 uA): the first cut's
* half-width bias devices lost 15% of the folding current at ss_cold to the narrow-width effect.
* Fingers: shared diffusions, drains inside (W*0.29/2), sources on both ends.
* Wire loads: estimates from the planned floorplan below at 0.1 fF/um (met1-met2), removed once it is drawn.
* Planned floorplan: folding sources in one row across the top (~60 um each), the cascodes under them, the pair
* and tail in the middle, the mirror at the bottom; the block is about 130 x 90 um.
.subckt ota VDD VSS INP INM OUT IOTA

* bias from IOTA
* IOTA diode, 10 uA: two unit fingers
XMB0  IOTA IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad={4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={2*2*(4+0.29)}
* one unit, 5 uA: sink of the folding-source replica. It sits at ~0.4 V against XMB0's ~0.7 V, so it
* carries 4.6 to 4.9 uA and the folding sources 174 to 182 uA over the corners.
XMNB1 vbpx IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* one unit, 5 uA: sink of the PMOS cascode-gate diode
XMNB2 vbpc IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* folding-source replica, one finger of XMP1 at 5 uA (1/37); with XMPB2 a cascoded diode, so that its
* Vsd follows the sources' 0.2 to 0.35 V and the ratio holds despite their low Vsd
XMPB1 vbpm vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* replica of the output cascode XMP4 at its current density (20/160 of 40 uA = 5 uA)
XMPB2 vbpx vbpc vbpm VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad={10*0.29} as={2*10*0.29} pd={2*(10+0.29)} ps={2*2*(10+0.29)}
* PMOS cascode gate: narrow diode in strong inversion; L = 1.25 (not 1) puts vbpc low enough that the
* folding sources get 0.2 to 0.35 V at the slow corners (0.17 V before) while XMP4 stays saturated at
* the dark level
XMPC  vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.25 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* 5 uA source for the NMOS cascode-gate diode (one XMP1 finger)
XMPB3 vbnc vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* NMOS cascode gate: narrow diode; its Vgs exceeds XMN3's by the sinks' Vds (~0.2 to 0.28 V)
XMNC  vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* input pair and tail
* tail: 58 unit fingers = 290 uA; sized with the pair for the transfer's settling at ss_hot. It is
* taken from the folded branches, not added: the supply current stays 2 x 185 uA.
XMT   tail IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=232 l=1 nf=58 ad={232*0.29/2} as={30*4*0.29} pd={232+58*0.29} ps={30*2*(4+0.29)}
* input pair: 145 uA each in weak inversion, gm ~2.7 mS at ss_hot; L = 0.35 keeps the gate
* capacitance (it lowers beta) small for the gm; INP drives the mirror side
XM1   fl INP tail VSS sky130_fd_pr__nfet_01v8 w=240 l=0.35 nf=24 ad={240*0.29/2} as={13*10*0.29} pd={240+24*0.29} ps={13*2*(10+0.29)}
XM2   fr INM tail VSS sky130_fd_pr__nfet_01v8 w=240 l=0.35 nf=24 ad={240*0.29/2} as={13*10*0.29} pd={240+24*0.29} ps={13*2*(10+0.29)}

* folded branches
* folding sources: 185 uA (145 pair + 40 branch), 37 fingers of the replica; wide for Vdsat ~0.12 V
XMP1  fl vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=370 l=1 nf=37 ad={19*10*0.29} as={19*10*0.29} pd={19*2*(10+0.29)} ps={19*2*(10+0.29)}
XMP2  fr vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=370 l=1 nf=37 ad={19*10*0.29} as={19*10*0.29} pd={19*2*(10+0.29)} ps={19*2*(10+0.29)}
* mirror-side cascode: its gate capacitance was most of fl's 1.4 pF, the reset loop's second pole.
* L = 0.35, W = 84 at the same W/L moves that pole from ~100 to ~350 MHz at ss_cold. Its output
* resistance only loads nl, so the gain does not suffer.
XMP3  nl vbpc fl VDD sky130_fd_pr__pfet_01v8 w=84 l=0.35 nf=12 ad={84*0.29/2} as={7*7*0.29} pd={84+12*0.29} ps={7*2*(7+0.29)}
* output cascode: L = 1 for gm*ro of 130 to 210, which sets the gain; W = 160 (not 240) for less gate
* capacitance on fr, at the cost of ~1 dB
XMP4  OUT vbpc fr VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad={160*0.29/2} as={9*10*0.29} pd={160+16*0.29} ps={9*2*(10+0.29)}
* NMOS cascodes: 40 uA, L = 1; the lower side has several times the upper side's output resistance
XMN3  nl vbnc sl VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad={40*0.29/2} as={3*10*0.29} pd={40+4*0.29} ps={3*2*(10+0.29)}
XMN4  OUT vbnc sr VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad={40*0.29/2} as={3*10*0.29} pd={40+4*0.29} ps={3*2*(10+0.29)}
* NMOS sinks, gates on nl (low-voltage cascode mirror): W = 30, L = 1. Shorter devices speed up the
* mirror pole, but their flicker noise raised the transfer's read noise by ~10%.
XMN5  sl nl VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad={2*10*0.29} as={2*10*0.29} pd={2*2*(10+0.29)} ps={2*2*(10+0.29)}
XMN6  sr nl VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad={2*10*0.29} as={2*10*0.29} pd={2*2*(10+0.29)} ps={2*2*(10+0.29)}

* estimated wire loads
CWFL  fl   VSS 10f  $ est. 100 um: XMP1 row to XM1 and XMP3
CWFR  fr   VSS 10f  $ est. 100 um: XMP2 row to XM2 and XMP4
CWNL  nl   VSS 8f   $ est. 80 um: XMP3 down to XMN3 and the XMN5/XMN6 gates
CWSL  sl   VSS 2f   $ est. 20 um
CWSR  sr   VSS 2f   $ est. 20 um
CWTL  tail VSS 5f   $ est. 50 um: tail row to the pair's sources
CWOT  OUT  VSS 6f   $ est. 60 um: XMP4 to XMN4 and the port
CWPX  vbpx VSS 15f  $ est. 150 um: gates of both folding-source rows
CWPC  vbpc VSS 8f   $ est. 80 um
CWPM  vbpm VSS 1f   $ est. 10 um
CWNC  vbnc VSS 6f   $ est. 60 um
CWIO  IOTA VSS 12f  $ est. 120 um: bias devices and the tail row's gates
CWIP  INP  VSS 3f   $ est. 30 um
CWIM  INM  VSS 3f   $ est. 30 um
.ends ota
