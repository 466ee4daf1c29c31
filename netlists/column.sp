* column: Clustershare's column stage (parent cell: .include'd by decks and by slice.sp, not listed in
* signoff). Charge-transfer amplifier of gain -Csh/Cf = -1 (OTA, Cf, CR reset switch) and the reference
* lines made from IREFS (refs).
* OUT = VCM - (Csh/Cf)(VREF - Vsample) once XFER (in the cluster) has moved the sample charge from Csh
* into Cf. CR (0/VDD, active high, from the sequencer) shorts Cf for one half cycle before each transfer;
* the sequencer keeps a half-cycle gap between CR and CT (R3).
* Cf and the CR gate are their own subcircuit, column_feedback, so that benches/loop.sp can break the
* loop at the OTA's input with exactly these devices.

.subckt column_feedback VDD VSS OUT CBUS CR
* Cf = 0.75 pF MIM (2.0 fF/um2 x (19.2 + 0.15 um)^2), the same drawn size as Csh for gain -1
XCF   OUT CBUS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
* CR transmission gate across Cf: both nodes sit near VCM (~1.1 V), where an NMOS alone is off at
* ss_cold (R14) and the PMOS carries the current. R_on x ~1.7 pF on CBUS is a pole inside the ~25 MHz
* reset loop: W 16/32 um brings the reset at ss_cold to ~160 ns (4/8: ~210 ns) for ~3 mV of fixed
* charge-injection offset on the dark level (the same for every pixel).
XCRN  CBUS CR OUT VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XCRP  CBUS crb OUT VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
* local inverter for the PMOS gate of the CR switch (1/0.5 um: ~60 fF of gate, edges of a few ns)
XINP  crb CR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XINN  crb CR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
.ends column_feedback

.subckt column VDD VSS CBUS OUT IOTA IREFS CR VRST VDUMP VDI VCM VREF
* reference lines VRST VDUMP VDI VCM VREF, made from the received IREFS
XREFS VDD VSS IREFS VRST VDUMP VDI VCM VREF refs
* OTA: + at VCM, - at the column line CBUS (virtual ground during the transfer)
XOTA  VDD VSS VCM CBUS OUT IOTA ota
XFB   VDD VSS OUT CBUS CR column_feedback
.ends column
