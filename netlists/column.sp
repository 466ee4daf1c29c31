* column: Clustershare's column stage (parent cell: .include'd by decks and by slice.sp, not listed in
* signoff). Charge-transfer amplifier of gain -Csh/Cf = -1 (OTA, Cf, CR reset switch) and the reference
* lines made from IREFS (refs, and column_drivers for VRST and VDUMP, whose boost follows BOOST), with
* refs' SP input and READY output.
* OUT = VCM - (Csh/Cf)(VREF - Vsample) once XFER (in the cluster) has moved the sample charge from Csh
* into Cf. CR (0/VDD, active high, from the sequencer) shorts Cf for one half cycle before each transfer;
* the sequencer keeps a half-cycle gap between CR and CT (R3).
* Cf and the CR gate are their own subcircuit, column_feedback, so that benches/loop.sp can break the
* loop at the OTA's input with exactly these devices.

.subckt column_feedback VDD VSS OUT CBUS CR
* Cf = 0.75 pF MIM (2.0 fF/um2 x (19.2 + 0.15 um)^2), the same drawn size as Csh for gain -1
XCF   OUT CBUS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
* CR transmission gate across Cf: both nodes sit near VCM (~1.1 V), where an NMOS alone is off at
* ss_cold (R14) and the PMOS carries the current. With CR closed the OTA runs at unity feedback through
* this gate, and R_on against the ~3.3 pF on CBUS is a pole near the reset loop's crossover (R15):
* 16/32 um cost 20 deg of phase margin at ss_cold with the first cut's OTA, 128/160 costs about 7.
* The NMOS is wider than it needs for R_on so that its channel charge cancels most of the PMOS's: the
* dark level sits -1 mV from VCM at tt, -13 to +20 mV over the corners (fixed, the same for every pixel).
* CBUS takes the inner diffusions of the fingers, OUT the outer ones, to keep CBUS's capacitance down.
XCRN  CBUS CR OUT VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad={128*0.29/2} as={9*8*0.29} pd={128+16*0.29} ps={9*2*(8+0.29)}
XCRP  CBUS crb OUT VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad={160*0.29/2} as={9*10*0.29} pd={160+16*0.29} ps={9*2*(10+0.29)}
* local inverter for the PMOS gate (~0.3 pF): edges of ~2 ns
XINP  crb CR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XINN  crb CR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* estimated wire loads
CWCB  CBUS VSS 8f   $ est. 80 um: Cf, the CR gate and the OTA's input
CWOUT OUT  VSS 10f  $ est. 100 um: the OTA's output to Cf, the CR gate and the port
CWCRB crb  VSS 4f   $ est. 40 um
.ends column_feedback

.subckt column VDD VSS CBUS OUT IOTA IREFS CR BOOST VRST VDUMP VDI VCM VREF SP READY
* reference lines VDI VCM VREF and the reset level TOPRF, made from the received IREFS
XREFS VDD VSS IREFS SP TOPRF VDI VCM VREF READY refs
* the column's reset and dump line drivers, on TOPRF
XDRV  VDD VSS IREFS TOPRF BOOST SP READY VRST VDUMP column_drivers
* OTA: + at VCM, - at the column line CBUS (virtual ground during the transfer)
XOTA  VDD VSS VCM CBUS OUT IOTA ota
XFB   VDD VSS OUT CBUS CR column_feedback
.ends column
