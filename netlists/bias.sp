* Clustershare bias: global current, local voltage (reference design, section 2.3).
* IREF (10 uA from the bench) enters an NMOS diode M1. The master mirror M1:M2:M3 = 100:99:1 sends
* (M2 + M3) = IREF to a PMOS diode at full current (SP = 1) and M3 alone = IREF/100 in standby (SP = 0):
* SP switches M2's drain; its gate stays on IREF, so a mode change moves no gate charge.
* The PMOS diode's branch mirrors SOURCE the block currents INTO the receiving blocks' NMOS diodes:
*   IOTA 10 uA, IREFS 10 uA at full current; 1/100 of that in standby. ISF (4 uA) goes into a diode
*   here, whose gate line feeds the follower loads of the column's clusters.
* Every output current stays in saturation from ~0.4 V to VDD - 0.4 V (it moves about 1% over that range).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (W, L in um).
*
* Nets inside: IREF is the master gate (M1 diode); D2 drain of the switched 99 part; PG PMOS diode gate.

.subckt bias VDD VSS IREF SP IOTA IREFS ISF

*---------------------------------------------------------------------------------------------------
* Master mirror, all of one unit W=0.5 L=20 so that narrow-width and end effects ratio out exactly.
* W/L = 1/40 a unit: 0.1 uA a unit gives ~0.2 V of overdrive and 10 um2 a unit, so dI/I = 2 dVth/Vov
* stays ~1% for the single unit M3 that sets the standby current; long L for output resistance
* (Vds of M1 ~0.8 V, of M2/M3 ~0.8 to 1.1 V).
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=100 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* 99 units, switched by SP in the drain: carries 99/100 of IREF at full current, nothing in standby.
* Its gate stays on IREF, so no gate charge moves on a mode change (fast wake).
XM2 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=99 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* 1 unit, always on: IREF/100, the standby current. Its own instance so that it mismatches alone.
XM3 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* SP switch in M2's drain: PG sits 0.3 to 0.8 V, so an NMOS with its gate at VDD conducts at every corner
* (no mid-rail dead zone as a gate switch has at 1.62 V). W=1: ~10 mV drop at 10 uA, which barely moves
* M2's drain; L=0.5 keeps its off-leakage far below the 0.1 uA standby current when hot.
XSW PG SP D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

*---------------------------------------------------------------------------------------------------
* PMOS branch mirrors, all of one unit W=16 L=4 at 2 uA (full current), moderate inversion: an output
* stays saturated up to VDD - 0.4 V (9.92 to 9.85 uA from 0.4 V to 1.22 V at ss_cold).
* L=4, not longer: in standby the units run in weak inversion at 20 nA, with the diode's drain ~0.9 to
* 1.2 V and the receiving diodes' ~0.4 V, and the kit's model gives L=6 to 20 um a drain sensitivity
* there that no longer L removes. Into the receiving diodes, L=8 sourced 1.044% (tt) to 1.067% (ff_hot)
* of full current in standby and L=4 sources 1.008 to 1.010% at every corner (operating points).
* 64 um2 a unit, half the L=8 unit's area, so its mismatch moves the standby ratio ~1.4x as much.
* PMOS diode: 5 units take the master's 10 uA.
XPD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 m=5 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* IOTA: 5 units, 10 uA into the OTA's diode.
XPOTA IOTA PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 m=5 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* IREFS: 5 units, 10 uA into the reference lines' diode.
XPREFS IREFS PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 m=5 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* ISF: 2 units, 4 uA into the follower loads' diode. The diode sits here, at the column's foot, and ISF
* runs up the column as the gate line of every cluster's follower load (one mirror device a cluster).
XPSF ISF PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
XISFD ISF ISF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

.ends bias
