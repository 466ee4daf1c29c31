# Design notes

Each design failure met while building Clustershare, with its cause and its fix (or what is still open).
Runs are named by their bench and corner (`signoff sim signoff/clustershare.toml BENCH --corner C`). Where
a block's own development deck showed a failure and that deck was not kept, the note says so.

## First cut

**Sequencer outputs scrambled in d_cosim.** The first fixture listed the d_cosim nodes least significant
bit first; ngspice's d_cosim takes the first node of a list as the vector's most significant bit, so
TINT and the outputs arrived reversed and the sequencer never left reset. Found with a four-bit echo
module; fix: `benches/sequencer.inc` lists both vectors most significant bit first.

**Sequencer testbench races.** The first `tests/sequencer_tb.sv` read a sample's pixel number in one
always block and used it in another on the same edge, so it reported frames with unequal integration
times that the waveform did not have. Fix: one block handles each sample in a fixed order.

**Held sample "moved" by 0.1 V.** `readout` printed sample_error_pct = 14%: the top plate of Csh fell
0.1 V when VSHk opened at low signal. Cause in the measurement, not the circuit: with bottom-plate
sampling both plates float after BPk opens and their common level is set by parasitics; the charge,
(T - B), is held to 0.4 mV. Fix: the bench measures across Csh.

**Overload bench lost the sequencer.** Two scenarios in one deck with `alterparam` and `reset` left the
d_cosim instance with no ports ("mismatched XSPICE/co-simulator input counts: 12/0"). Fix: one transient,
the photocurrents of pixels 2 and 4 step two slots apart, so both have the same history when judged.

**Standby ratio 0.0128 against 0.008 to 0.012.** The slice's VDD current in standby included the pixels'
own photocurrent (570 nA, drawn from VDD by the dump-line driver) and was taken 15 us after SP fell, while
the 0.1 uA branches were still settling. Split by block (bias 0.0104, column 0.0114, both settled). Fix:
the detectors return through VDGND, the bench subtracts their current, and waits 40 us: 0.0113 at tt.

**Bias: wake stalled at ss_cold** (a bias-and-refs development deck, not kept). Switching the 99-unit master
device by its gate left a 1/100-current node to recharge; fix: an NMOS switch in its drain.

**Column reset slow at ss_cold** (an OTA development deck, not kept): the CR switch at 4/8 um against ~1.7 pF
on CBUS reset in 208 ns; 16/32 um resets in 160 ns for a fixed 3 mV dark offset, the same for every pixel.

**VCM outside 1.06 to 1.12 V at the cold corners** (refs development decks, not kept): 1.1217 V at
ss_cold and 1.1361 V at ff_cold. Cause: the resistor-free level core (two stacked diodes less a native
follower) drifts about -0.5 mV/K and 53 mV/V; three bounded searches of core topologies reached +-33 to
+-39 mV around 1.09 V (the searches' own records were not kept). Effect: the loop bench's gain at the dark level
stays >= 77.7 dB at every corner, so no row is lost; the budget is missed and open.

**Transmission gates dead at ss_cold** (cluster development decks, not kept): around
0.8 to 0.95 V at 1.62 V and -40 C neither device of a gate conducts (R14), so the track switch lagged
11.7 mV behind the follower and RST2 bent the high range (0.81% nonlinearity). Fix, in two rounds: the
PMOS wells of the pixel, reset, RST2 and bottom-side transfer gates on VRST and those of the track and
top-side transfer gates on VREF (no body effect); RST2 from 1/2 to 4/8 um; half-size dummy switches on
Tk take back the track switch's channel charge. `linearity` at ss_cold: 0.151% high, 0.155% low;
`readout` sample_error_pct 0.039% at ss_cold. A native nfet_03v3_nvt switch was tried and refused: it
conducts well (340 to 900 Ohm) but is depletion-mode (0.3 uA off at ss_cold, 40 uA at ff_hot).

**C_high 1.31 to 1.33 pF at cap low** (a cluster development deck, not kept): the MIM's edge term shrinks at
cap low on top of the -11% an area. Fix: Cint1 and Cint2 2.5% larger: 1.396 pF at ss_cold (`readout`).

**Reset 4.2 mV short at ss_cold** (a refs development deck, not kept; the cluster's W=2 PMOS): fix: RST1
W=8 with its well on VRST.

**Column settling 294 ns at ss_cold** (`settling`, after the cluster's first changes): the XFER gates at
4/8 um on both sides were too resistive where they pass VREF (~1.1 V at ss_cold) and carried the track
switch's charge; 8/16 um on the top side (well on VREF), 4/8 um on the bottom side: 152 ns.

**Crosstalk after a saturated pixel: 0.42% of full swing** (`overload`, tt). The pixel read after a
saturated one read 3.4 mV toward dark, dim or dark alike; with the first pixel dark the pair agreed to
0.01 mV. Cause (inner nodes of `overload`): the read of the pixel before
happens while the 500 nA pixel integrates, and Csh1 tracked SBUS with its bottom plate on VCM, so VCM
supplied Csh x dSBUS/dt (~0.2 uA) for the 2.8 us that INT slewed; VCM, the OTA's + input, sat 1.57 mV low
through that read. Fix: the bottom plates track on VRST (the same level from the same refs core; no read
references it). 0.0007% at tt, at most 0.019% over the corners. Consequence, for the array: VRST now
carries the tracking current of every cluster of a column at once (noted for R18).

**Read noise 599 to 636 uV rms against the 300 uV stretch row** (`noise`, all corners, the first refs).
Cause (a per-device .noise breakdown at tt, at OUT, in a development deck not kept): the reference lines' low-frequency noise, the
level core stacks 439 uV and the VCM follower 333 uV, far above the budget's kT/C terms; decoupling
alone (ideal 20 pF on five nodes) only reached 325 uV. Fix: each line's gate or
level is filtered below 0.1 Hz by a pseudo-diode (a PMOS with gate and well on the filtered side, no dc
current) into MIM; VCM, which since the cluster's change feeds only the OTA's + gate, is V0 through a
pseudo-diode onto 6 pF with no driver; a start-up node closes a switch across each pseudo-diode for
~0.1 ms after power-up. 242 to 271 uV over the corners; +13.5 pF of MIM (~6,700 um2). Open risk: the
filtered nodes' dc level rests on the pseudo-diodes' and junctions' leakage, which ngspice sets through
gmin (about 1e12 Ohm); in silicon it may move each level by up to some tens of mV, and VCM creeps about
1 uV/us in simulation as the OTA's input kicks are rectified (listed in `signoff/pending`).

**Column settling tail from VCM** (an OTA development deck, not kept; ss_cold 192 to 217 ns): the OTA's input
pair kicked the VCM line ~7 mV at each transfer and its native follower recovered with a ~45 ns tail.
Fix: VCM on 6 pF (above), and the VREF replica at 4 fingers (8 uA, the pixel follower's density):
`settling` 126 to 151 ns over the corners.

## Cluster layout

**Bottom-plate drives coupled into a held plate** (`signoff extract signoff/cluster.toml cluster_core`, the
extracted netlist's coupling capacitors). With the gate lanes of column D running full height beside its
diffusion, the lane nearest D (BP2B) put 0.11 fF on B1 and 0.19 fF on CBUS. BP2B falls while B1 still
holds its sample (Csh2 starts tracking before Csh1 is read), which moves about 0.2 fC into B1, some 0.27 mV
across Csh1 and the same for every pixel on Csh1. Fix: a VSS lane, full height, between the gate lanes and
D. No drive of the other sample then couples more than 0.002 fF into B1. B2 sees BP1 and BP1B at 0.042 and
0.037 fF, which cancel on their opposite edges, and C2 at 0.056 fF (0.03 fC for a 0.5 V swing).

**Stacked cells failed DRC across the boundary** (a column of three cores through the kit's decks). With
every capm 0.6 um from the cell's edges, the bottom plates of neighbouring clusters came 0.92 um apart
(capm.2b asks 1.2 um) and each capm stood 1.06 um from the next cluster's plate, which Magic treats as
unrelated met3 (capm.11 asks 1.34 um). Fix: 0.74 um from capm to the edge, a cell height of 42.10 um. The
`cluster_pair` cell in `signoff/cluster.toml` keeps the abutment checked.

**Clamp wider than its column** (first DRC and LVS of the new script): the 5 um clamp was left as two
fingers in a 4 um column, so its diffusion ran out of its implant and under the next column's well (an
extra PMOS gated by VDI in LVS). Fix: four fingers of 2.5 um. The narrower column also narrowed the VREF
well, which took 2.6 fF off the VREF line.

**Wide met3 spacing** (KLayout m3.3cd, Magic met3.3d): the VSS patches in the gap are wider than 3 um, so
other met3 must stay 0.4 um away, not 0.3 um. The T1 and bottom-plate via pads were moved out to 0.4 um.
