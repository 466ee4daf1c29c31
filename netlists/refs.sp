* Clustershare reference lines: VRST, VDUMP, VDI, VCM, VREF, made from the received current IREFS
* (10 uA at full current, fed INTO this block by the bias block) and run up the column to gates and switches.
*
* Level core (no resistors, nothing trimmed): V0 = Vgs(A) + Vgs(S) - Vgs(F), two nfet_01v8 diodes stacked
* in weak inversion (CTAT, slow/fast process moves them up/down) minus a native nfet_03v3_nvt follower,
* whose threshold moves about twice as far with process, so the slow/fast shift cancels to first order.
* V0 ~1.10 V at tt, 1.06 to 1.14 V over the five corners (mostly temperature, -0.5 mV/K).
* Every line is a copy of V0 made by its own native follower at the same current density as the core's
* follower F, with its gate on a core stack top (TOP):
*   VRST  own follower on TOPR, a stack apart from VCM and VREF's gate: restores the reset charge (R5).
*   VDUMP own follower on TOPR (so VRST - VDUMP carries no stack mismatch): sinks the unselected
*         pixels' current (R1).
*   VCM   own follower on TOPC: OTA + input and sample bottom plates (R11).
*   V0    the core follower F on TOPC, loaded by gates only: the unloaded copy of the reset level.
*   VREF  replica of the pixel follower (nfet_03v3_nvt W=4 L=0.5, 2 uA a 4 um finger) with its gate on V0.
*   VDI   V03 = V0 - Vgs(nfet follower) ~0.3 V, plus a replica DI device at the pixel's 1 nA density.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um).
*
* Nets inside: IREFS is also the input diode gate; PB PMOS mirror gate; TOPR, TOPC stack tops;
* MR, MC stack middles; V0 unloaded reset-level copy; V03 detector-level source of the DI replica.

.subckt refs VDD VSS IREFS VRST VDUMP VDI VCM VREF

*---------------------------------------------------------------------------------------------------
* Current input and mirrors. NMOS unit W=4 L=8 carries 2 uA (the input diode is 5 units: 10 uA).
* ~0.2 V of overdrive and 32 um2 a unit: a sink's current mismatch (~1%) moves a follower's level by
* well under 1 mV; L=8 for output resistance. The sinks hold down to ~0.2 V.
XNI IREFS IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* PMOS mirror reference: one NMOS unit (2 uA) into a PMOS diode W=16 L=8 (W/L=2, weak-to-moderate
* inversion, so the stack sources stay saturated with ~0.2 V across them at 1.62 V; 128 um2 for matching).
XNPB PB IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XPPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

*---------------------------------------------------------------------------------------------------
* Level core, one stack for the reset-level drivers (TOPR) and one for VCM and the unloaded copy (TOPC),
* 1.1 uA each (PMOS W=9 L=8 against the W=16 L=8 reference at 2 uA; 72 um2 so the stack current matches
* to ~1%). The stack current and the followers' density centre V0 between ss_cold (1.62 V, highest)
* and ss_hot (lowest), the two corners where VCM's window binds (R11).
* A W=8 L=4 and S W=16 L=4: weak inversion, CTAT; their slow/fast shift (~+-17 mV each) balances that of
* the native follower (~twice an nfet_01v8's). Long L for matching and output resistance.
* (Bounded sweeps of A, S, the follower and their currents gave V0 = 1.09 V +- 36 to 40 mV over the five
* corners at best with this family: the corners' spread is mostly temperature, -0.5 mV/K.)
XPR TOPR PB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=8 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)}
XSR TOPR TOPR MR VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XAR MR MR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XPC TOPC PB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=8 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)}
XSC TOPC TOPC MC VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XAC MC MC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* Stack tops decoupled (~1 pF MIM each) so that a driver's gate-source kick barely moves them.
XCTR TOPR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCTC TOPC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

*---------------------------------------------------------------------------------------------------
* Native followers, all W=10 L=0.8 (inside the kit's bins) at 6 uA an instance (three 2 uA sink units):
* the same density, so every line sits at V0. Drains at VDD; body at VSS.
* F: core follower, the unloaded copy of the reset level for VREF's replica and the VDI chain.
XF0 VDD TOPC V0 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XK0 V0 IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XCV0 V0 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* VRST: 2 instances, 12 uA: gm ~0.3 mS holds 2.8 pF (INT + line) to far below 0.2 mV inside 250 ns; the
* large-signal pull-up after the reset step is the native's Vgs rising (hundreds of uA), not a slewing bias.
* A stiff line also keeps the reset PMOS's Vsg (= VRST) up while it conducts, which matters at ss_cold.
XFR VDD TOPR VRST VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKR VRST IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=6 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* Local reservoir, ~1 pF MIM: supplies the first part of the 0.8 pC reset charge and halves the line's dip.
XCVR VRST VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* VDUMP: 1 instance, 6 uA: sinks up to 0.5 uA of pixel current with a few mV of shift.
XFD VDD TOPR VDUMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKD VDUMP IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* VCM: 1 instance, 6 uA: gates and bottom-plate switches only.
XFM VDD TOPC VCM VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XKM VCM IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

*---------------------------------------------------------------------------------------------------
* VREF: replica of the pixel follower (W=4 L=0.5, 2 fingers at 4 uA = 2 uA a 4 um finger), drain at VDD
* as the pixel's (through its select switch), 2 fingers at 4 uA, gate on V0 (the reset level, unloaded).
* gm ~0.1 mS: 2.05 pF (Csh + line) settles in ~20 ns a tau; the 0.17 V dip at a transfer is pulled back by
* the native's rising Vgs.
XFV VDD V0 VREF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XKV VREF IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

*---------------------------------------------------------------------------------------------------
* VDI. V03 ~0.3 V: nfet_01v8 follower from V0 near its zero-temperature-coefficient density (W=1 L=2
* at ~1.9 uA), 2 uA sink. A replica DI (100 x W=2 L=1, the pixel's device) from VDI (diode) to V03 carries
* 100 nA, 1 nA a device as in the pixel at 1 nA, so the detector sits at V03.
XF3 VDD V0 V03 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XK3 V03 IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDIR VDI VDI V03 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=100 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* 100 nA source: PMOS W=0.8 L=8, W/L = 1/20 of the W=16 L=8 reference (both in weak inversion).
XPDI VDI PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad={0.8*0.29} as={0.8*0.29} pd={2*(0.8+0.29)} ps={2*(0.8+0.29)}
XCDI VDI VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends refs
