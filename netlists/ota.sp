* ota: folded-cascode OTA of the Clustershare column stage. NMOS input pair, PMOS folding sources,
* PMOS cascodes, NMOS cascode sinks (low-voltage cascode mirror) for a single-ended output.
* Drives 10 pF in the charge-transfer loop (beta ~0.24 with its own input capacitance).
* Budget (architecture.md "Budgets", design-review R4 R10 R11): gm1 >= 2.1 mS at ss_hot, tau ~20 ns,
* gain >= 72 dB from OUT = VCM (1.06..1.12 V) down to VCM - 0.5 V with only ~0.5 V above OUT at
* 1.62 V, slew >= 11 V/us, ~0.63 mW at tt.
* Currents: tail 240 uA (120 uA a side), folding sources 180 uA, folded branches 60 uA, bias 15 uA.
* IOTA: 10 uA pushed in by the bias block (PMOS from VDD) into the diode XMB0; every bias is made here.
* Fingers: nf given; junctions for shared-diffusion fingers (drain W*0.29/2, sources on both ends).
.subckt ota VDD VSS INP INM OUT IOTA

* --- bias from IOTA --------------------------------------------------------------------------------
* IOTA diode, 10 uA: one 8 um finger is the unit of the tail
XMB0  IOTA IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* half unit, 5 uA: sink of the folding-source bias branch
XMNB1 vbpx IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* half unit, 5 uA: sink of the PMOS cascode-gate diode
XMNB2 vbpc IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* folding-source replica, 1/36 of XMP1 (5 uA for 180 uA); with XMPB2 a cascoded diode, so its Vsd
* equals the sources' ~0.2 V and the 36:1 ratio holds despite their low Vsd
XMPB1 vbpm vbpx VDD VDD sky130_fd_pr__pfet_01v8 w={400/36} l=1 nf=1 ad={400/36*0.29} as={400/36*0.29} pd={2*(400/36+0.29)} ps={2*(400/36+0.29)}
* cascode replica at XMP3's current density (20/240 of 60 uA = 5 uA)
XMPB2 vbpx vbpc vbpm VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
* PMOS cascode gate: narrow diode in strong inversion; its Vsg exceeds XMP3's by the sources' Vsd
* (0.17 V at ss_cold to 0.27 V at ss_hot)
XMPC  vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* 5 uA source for the NMOS cascode-gate diode (copy of the folding-source replica)
XMPB3 vbnc vbpx VDD VDD sky130_fd_pr__pfet_01v8 w={400/36} l=1 nf=1 ad={400/36*0.29} as={400/36*0.29} pd={2*(400/36+0.29)} ps={2*(400/36+0.29)}
* NMOS cascode gate: narrow diode; its Vgs exceeds XMN3's by the sinks' Vds (~0.2 to 0.26 V)
XMNC  vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* --- input pair and tail -----------------------------------------------------------------------------
* tail: 24 units of XMB0 = 240 uA; Vdsat ~0.1 V fits under the pair's source (~0.35 V at VCM 1.06, ss_cold)
XMT   tail IOTA VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=24 ad={192*0.29/2} as={192*0.29/2+8*0.29} pd={192+24*0.29} ps={192+25*0.29}
* input pair: 120 uA each in weak inversion, gm 2.3 mS at ss_hot (>= 2.1); L = 0.35 keeps the gate
* capacitance (it lowers beta) small for the gm; INP drives the mirror side
XM1   fl INP tail VSS sky130_fd_pr__nfet_01v8 w=240 l=0.35 nf=24 ad={240*0.29/2} as={13*10*0.29} pd={240+24*0.29} ps={13*2*(10+0.29)}
XM2   fr INM tail VSS sky130_fd_pr__nfet_01v8 w=240 l=0.35 nf=24 ad={240*0.29/2} as={13*10*0.29} pd={240+24*0.29} ps={13*2*(10+0.29)}

* --- folded branches ------------------------------------------------------------------------------------
* folding sources: 180 uA (120 pair + 60 branch; the branch bounds the slew at ~14 V/us into 10 pF);
* wide for Vdsat ~0.12 V, since OUT at VCM leaves ~0.5 V for source and cascode at 1.62 V (R11)
XMP1  fl vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad={400*0.29/2} as={11*20*0.29} pd={400+20*0.29} ps={11*2*(20+0.29)}
XMP2  fr vbpx VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad={400*0.29/2} as={11*20*0.29} pd={400+20*0.29} ps={11*2*(20+0.29)}
* PMOS cascodes: 60 uA, Vdsat ~0.1 V; L = 1 for gm*ro ~100: the upper side sets the gain
XMP3  nl vbpc fl VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad={240*0.29/2} as={7*20*0.29} pd={240+12*0.29} ps={7*2*(20+0.29)}
XMP4  OUT vbpc fr VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad={240*0.29/2} as={7*20*0.29} pd={240+12*0.29} ps={7*2*(20+0.29)}
* NMOS cascodes: 60 uA, L = 1; the lower side has ~10x the upper side's output resistance
XMN3  nl vbnc sl VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad={40*0.29/2} as={3*10*0.29} pd={40+4*0.29} ps={3*2*(10+0.29)}
XMN4  OUT vbnc sr VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad={40*0.29/2} as={3*10*0.29} pd={40+4*0.29} ps={3*2*(10+0.29)}
* NMOS sinks, gates on nl (low-voltage cascode mirror): W = 30, L = 1 keeps the mirror pole's gate
* load small (reset-phase phase margin) while OUT still reaches VCM - 0.5 V with both devices saturated
XMN5  sl nl VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad={2*10*0.29} as={2*10*0.29} pd={2*2*(10+0.29)} ps={2*2*(10+0.29)}
XMN6  sr nl VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad={2*10*0.29} as={2*10*0.29} pd={2*2*(10+0.29)} ps={2*2*(10+0.29)}
.ends ota
