* Clustershare reference lines: VDI, VCM, VREF and the reset level TOPRF, made from the received current
* IREFS (10 uA at full current, fed INTO this block by the bias block) and run up the column to gates and
* switches.
*
* Level core (no resistors, nothing trimmed): V0 = Vgs(A) + Vgs(S) - Vgs(F), two nfet_01v8 diodes stacked
* in weak inversion (CTAT, slow/fast process moves them up/down) minus a native nfet_03v3_nvt follower,
* whose threshold moves about twice as far with process, so the slow/fast shift cancels to first order.
* V0 ~1.10 V at tt, 1.06 to 1.14 V over the five corners (mostly temperature, -0.5 mV/K).
* Every driven line is a copy of V0 made by its own native follower at the same current density as the
* core's follower F:
*   TOPRF TOPR filtered, a stack apart from VCM and VREF's gate: the port from which column_drivers
*         makes VRST and VDUMP for the whole column (so VRST - VDUMP carries no stack mismatch).
*   V0    the core follower F on TOPC, loaded by gates and pseudo-diodes only: the unloaded copy of the
*         reset level. Its noise reaches no line unfiltered.
*   VCM   no driver (it feeds the OTA's + gate only): V0 through a pseudo-diode onto 6 pF (R11).
*   VREF  replica of the pixel follower (nfet_03v3_nvt W=4 L=0.5, 2 uA a 4 um finger) with its gate on
*         V0F, V0 through a pseudo-diode onto 2 pF.
*   VDI   V03 = V0 - Vgs(nfet follower) ~0.3 V, plus a replica DI device at the pixel's 1 nA density
*         (VDIR), through a pseudo-diode onto 2 pF.
* Noise: a pseudo-diode (pfet_01v8 W=0.42 L=1, gate and n-well on the filtered side; no dc current, so
* the filtered node sits at its source's level) of ~1e12 ohm into MIM puts the corner of the stacks',
* followers' and mirrors' noise far below the 10 Hz lower edge of read noise. It conducts exponentially
* when its source rises above the filtered node and only its off current the other way. A sub-hertz
* filter alone would take seconds to come up at power-up, and every source node (TOPR, V0, VDIR) falls in
* standby (1/100 current), which a filter left open through a long standby follows only by its off
* current (R17). So a start-up node STUP, low for 35 to 90 us after the supply is up (a small current
* charging 2 pF, then two inverters), closes a PMOS switch across each pseudo-diode. Standby (SP low)
* discharges the ramp, so the switches close again through standby and for as long after the wake. At dc
* at full current STUP sits at VDD, switches off. READY, STUP buffered, holds the sequencer meanwhile.
* MIM in this block: 2 (TOPRF) + 6 (VCM) + 2 (V0F) + 2 (VDI) + 0.5 (V0) = 12.5 pF,
* ~6300 um2 at 2.0 fF/um2 (MIM sits over the devices), and 2 pF for start-up.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um).
*
* Nets inside: IREFS is also the input diode gate; PB PMOS mirror gate; TOPR, TOPC stack tops and
* TOPRF the first's filtered copy; MR, MC stack middles; V0 unloaded reset-level copy, V0F its filtered
* copy; V03 detector-level source of the DI replica; VDIR the replica's level before its filter;
* SLOW, SLOWM1..3, SLOWB, STUP start-up ramp, its inverters and the start-up node (low after power-up,
* through standby and after each wake); SPB inverted SP; READYB, READY the buffered start-up node.

.subckt refs VDD VSS IREFS SP TOPRF VDI VCM VREF READY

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
* Low-pass from the reset stack's top to the VRST and VDUMP followers' gates (TOPRF): the stack's noise
* (its own and the mirrors', flicker included) was most of VRST's noise. Pseudo-diode (~1e12 ohm) into
* 2 pF: TOPR falls ~0.4 V in standby and TOPRF holds. 2 pF (31.5 x 31.5 um): a follower's gate-source
* kick (~0.1 pF x VRST's dip at a reset) is charge-neutral over a cycle and moves TOPRF by 1/20 of the dip
* meanwhile. TOPC needs no filter: V0, the only node on it, is filtered before every use.
XRR TOPR TOPRF TOPRF TOPRF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCTR TOPRF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

*---------------------------------------------------------------------------------------------------
* Start-up. SLOW: four PMOS W=0.42 L=16 in series from PB (W/L 1/305 of the W=16 L=8 reference: ~6 nA)
* into 2 pF MIM (31.5 x 31.5 um), a linear capacitor that the supply ramp barely couples up: trips the
* inverter ~0.1 ms after the currents start, when every source node has settled (VDIR, charged by its
* 100 nA, is the slowest: ~30 us at ss_cold). Two inverters (L=1: little crowbar current while SLOW
* ramps) make STUP, held at VSS by an NMOS from the moment VDD passes a threshold until SLOW trips.
* Powering down discharges SLOW through the PMOS's drain junction into VDD.
XPST1 SLOWM1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPST2 SLOWM2 PB SLOWM1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPST3 SLOWM3 PB SLOWM2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XPST4 SLOW PB SLOWM3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCSL SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XIS1P SLOWB SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS1N SLOWB SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS2P STUP SLOWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIS2N STUP SLOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* Re-arm: in standby (SP low) SLOW is discharged, so the bypass closes and the lines follow their
* sources down; at wake SLOW ramps again and the bypass stays on for another 50 to 100 us while the
* sources recover. A filter left to itself through a long standby droops by the pseudo-diode's off
* current and takes ~12 ms to come back. L=0.5: off-leakage far below the ~6 nA ramp current when hot.
XSPIP SPB SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSPIN SPB SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XRARM SLOW SPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* READY for the sequencer: STUP through two inverters, so it rises after the bypass has opened
XRDYP1 READYB STUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XRDYN1 READYB STUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XRDYP2 READY READYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XRDYN2 READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* One PMOS switch across each pseudo-diode, on while STUP is low: W=0.42 L=0.15, tens of kilo-ohms
* against 2 to 6 pF. Its n-well is on the filtered node, as the pseudo-diode's: a well on VDD would leak
* the node towards VDD. Off, its gate at VDD and ~0 V across it, it adds no current.
XSSR TOPR STUP TOPRF TOPRF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSSM V0 STUP VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSSV V0 STUP V0F V0F sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSSD VDIR STUP VDI VDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

*---------------------------------------------------------------------------------------------------
* Native followers, all W=10 L=0.8 (inside the kit's bins) at 6 uA an instance (three 2 uA sink units):
* the same density, so every line sits at V0. Drains at VDD; body at VSS.
* F: core follower, the unloaded copy of the reset level for VREF's replica and the VDI chain.
XF0 VDD TOPC V0 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XK0 V0 IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XCV0 V0 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* VCM: feeds the OTA's + gate only (the sample bottom plates sit on VRST), so it needs no driver: V0
* through a pseudo-diode (~1e12 ohm) onto 6 pF MIM. That filters V0's noise (stack, follower, sink, bias)
* to below a hertz, and holds VCM through standby (V0 falls ~0.26 V). The input pair's kick at a transfer
* is charge on 6 pF, given back as the OTA settles: 4 pF gave a 2.3 mV kick and 163 ns of settling at tt,
* 6 pF 135 ns, 12 pF 129 ns (with VREF at 8 uA). 6 pF: 54.6 x 54.6 um (3000 um2).
XRM V0 VCM VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCVM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

*---------------------------------------------------------------------------------------------------
* VREF: replica of the pixel follower (W=4 L=0.5 at 2 uA a 4 um finger), drain at VDD as the pixel's
* (through its select switch), 12 fingers at 24 uA: the pixel's density. The line carries ~14.5 pF (128
* drawn clusters, mostly the wells of their VREF-side PMOS), so a transfer's 0.375 pC dips it ~25 mV and
* the follower's gm (~0.6 mS) sets the recovery: 4 fingers left 1.5 mV at 250 ns and 374 ns of settling
* at ss_hot, 12 fingers 13 uV and 175 ns, 16 fingers 160 ns for 8 uA more. Gate on V0F, the reset level
* unloaded and filtered: V0 through a pseudo-diode onto 2 pF MIM (31.5 x 31.5 um).
XRVF V0 V0F V0F V0F sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCVF V0F VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XFV VDD V0F VREF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 m=12 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XKV VREF IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=12 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

*---------------------------------------------------------------------------------------------------
* VDI. V03 ~0.3 V: nfet_01v8 follower from V0 near its zero-temperature-coefficient density (W=1 L=2
* at ~1.9 uA), 2 uA sink. A replica DI (100 x W=2 L=1, the pixel's device) from VDI (diode) to V03 carries
* 100 nA, 1 nA a device as in the pixel at 1 nA, so the detector sits at V03.
XF3 VDD V0 V03 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XK3 V03 IREFS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XDIR VDIR VDIR V03 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=100 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* 100 nA source: PMOS W=0.8 L=8, W/L = 1/20 of the W=16 L=8 reference (both in weak inversion).
XPDI VDIR PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=8 ad={0.8*0.29} as={0.8*0.29} pd={2*(0.8+0.29)} ps={2*(0.8+0.29)}
* The VDI line feeds the DI gates only: the replica's level VDIR reaches it through a pseudo-diode (~1e12
* ohm) onto 2 pF MIM. Filters the chain's noise, and holds VDI through standby, where VDIR moves by
* ~0.1 to 0.3 V: a detector pulled up by a moving VDI starves its DI device for ~0.5 ms (1 GOhm x 500 fF)
* after waking, and one pulled down takes a burst of charge (first frame off by ~0.1% of full swing).
* 2 pF (31.5 x 31.5 um): a DI drain's step (~1 fF x 0.5 V) moves VDI by ~0.25 mV while it lasts.
XRDI VDIR VDI VDI VDI sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCDI VDI VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

*---------------------------------------------------------------------------------------------------
* Estimated wire loads inside the block (about 100 x 100 um under its MIM), 0.1 fF/um (met1-met2),
* removed once it is drawn. The column lines themselves are the benches' loads.
CWIR IREFS VSS 15f  $ est. 150 um: the gates of every sink
CWPB PB    VSS 10f  $ est. 100 um: the PMOS mirror gates
CWV0 V0    VSS 15f  $ est. 150 um: core follower to the VCM, VREF and VDI branches
CWTF TOPRF VSS 8f   $ est. 80 um
CWTR TOPR  VSS 3f   $ est. 30 um
CWTC TOPC  VSS 3f   $ est. 30 um
CWVF V0F   VSS 5f   $ est. 50 um
CWDR VDIR  VSS 5f   $ est. 50 um
CWST STUP  VSS 10f  $ est. 100 um: the four start-up switches
CWCM VCM   VSS 15f  $ est. 150 um: to the OTA's + input
CWSP SPB   VSS 3f   $ est. 30 um
CWRY READY VSS 10f  $ est. 100 um: to the sequencer at the column's foot
CWDI VDI   VSS 5f   $ est. 50 um
CWRF VREF  VSS 5f   $ est. 50 um

.ends refs
