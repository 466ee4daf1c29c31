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

## Corners on the column's real loads

**Reset loop at 47 deg at ss_cold** (`loop` with its reset configuration, 2.5 pF line). With CR closed the
OTA runs at unity feedback; even with an ideal short for CR it had only 69 deg, because the mirror-side
folded node carried 1.4 pF, 0.94 pF of it the cascode XMP3's gate, which put that pole near 100 MHz
against a 31 MHz crossover. The 16/32 um CR gate cost another 20 deg against the line. Fix: XMP3 at L 0.35,
W 84 (the pole moves to about 350 MHz) and a fingered 128/160 um CR gate (about 7 deg). `loop`:
pm_reset_deg 66.2 deg at ss_cold, 72 to 76 deg elsewhere.

**Folded branches at 35 uA instead of 60 at ss_cold** (an OTA operating-point print, not kept). The bias
replicas were half-width fingers of the devices they set, and the narrow-width effect cut the replica
current by 15%. Fix: every ratio counts identical fingers.

**Gain 71.3 dB at ss_hot** (`loop`, both PMOS cascodes shortened in a search). Fix: only the mirror-side
cascode is short (its output resistance loads nl alone); XMP4 keeps L 1, and XMPC at L 1.25 gives the
folding sources 0.2 to 0.35 V. The lowest gain is 77.5 dB.

**Dark offset -26 mV at ss_hot** (`settling` dark_offset_mv, a PMOS-heavy wide CR gate). Fix: the CR NMOS
is widened to 128 um so that its channel charge cancels most of the PMOS's; the offset is fixed, the same
for every pixel.

**Settling 215 ns at ss_hot once the controls came through driver lines** (`settling`, 208.7 ns with ideal
edges). Fix: the tail from 240 to 290 uA, taken out of the folded branches so the supply current stays
the same.

**Read noise 312 to 322 uV on the 2.5 pF line** (`noise`, all corners, stretch row 300 uV). The CR-release
term (the charge frozen on CBUS when CR opens, about 110 to 130 uV at OUT), the OTA's folding sources and
mirror sinks (about 60% on top of the pair's own noise power, at their ~0.1 V of overdrive) and the
cluster's track and reset terms add up past the row. A larger input pair raised the total (more
capacitance on CBUS) and shorter sinks raised the flicker noise. On the drawn cluster's lighter CBUS
(1.6 pF) and the stronger VREF replica, `noise` gives 261 to 276 uV. Correlated double sampling, planned
for later, removes the CR-release term.

**Standby ratio 0.0127 at ff_hot** (`standby`). Two currents did not scale with SP: the cluster logic's
L 0.15 gates leaked 0.46 uA at ff_hot in every mode, and the bias block's L 8 branch mirrors ran in weak
inversion in standby with the diode and the outputs at different drain voltages, sourcing 1.044 to 1.067%
of full current. Blocks were powered one at a time in development decks (not kept) to split them. Fix:
logic at L 0.18 (13 nA) and mirrors at L 4 (1.008 to 1.010%). `standby`: 0.0107 to 0.0115.

**Four faults in benches/post.py, found by its new tests** (`make posttest`). A nan, or time running
backwards, passed silently; settle_ns took the last point outside the band and read up to one 20 ns step
early; the power and standby averages divided by the whole window while integrating fewer points; the
standby windows were fixed times of one deck. Fix: the waveform is checked on loading, the band crossing
is interpolated, the averages use the points' own span, and the windows follow SP's edges.

## The drawn cluster

**Via1 outside met1 at every drain stub** (the first `signoff run signoff/cluster.toml`: 888 KLayout hits,
and Magic met1.2, met1.6, via.5a). The test that picks a stub's side was inverted, so drain stubs started on
the far side of their strap. Fix: the test.

**A met3 sliver at Cint2's corner** (Magic met3.1 and via2.4a). Its bottom-plate ledge ended exactly at the
capm corner. Fix: the ledge runs 0.4 um past it, and the met2 lines overlap their via2.

**Sample error 0.69% on the first extraction** (`readout` at tt on the extracted core). The held top plates
coupled to nets that swing with the signal while a sample waits (T1 to SBUS 10.8 fF, to C2 5.9 fF, to INT
2.4 fF), and Bk's 14 to 18 fF to the substrate under its met3 plate turned part of that into a change
across Csh. Fix: quiet full-length supply tracks beside T and B, Csh1's plates out on met2 under Cint1's
VSS plate, C2 in its own channel behind a VSS line, the track switches reordered. 0.69, 0.17, 0.10, then
0.047%. A shield only works if it is as long as its neighbours: a short VDI track left B1 and INT side by
side (1.45 fF).

**Column lines of 4.05 pF (CBUS) and 14.1 pF (VREF) from the first drawing** (an ac run of the extracted
core with one idle cluster, not kept; 128 x 41.44 um x 0.1 fF/um + 127 x 27.7 fF and 107 fF). With them
`settling` gave 368 ns at ss_hot and 312 ns at tt, 1.4 mV of VREF error at 250 ns (the bench's line values
changed by hand at commit 62f1c2e). The 4/8 um transmission gate on each bottom plate hung its junctions on
CBUS in every cluster, and the VREF-side PMOS wells of every cluster sit on the VREF line. Fix: the
bottom-side transfer switch is a 2 um PMOS alone (Bk and CBUS sit near 1.1 V, where it is fully on), the
sample capacitors are flipped so the held Bk is the top plate, and the second drawing keeps CBUS short:
7.3 to 7.6 fF a cluster (`cluster_ports`), 1.5 pF for 128. VREF stays at 95 to 101 fF a cluster (13 pF), so
its replica follower went from 4 to 12 fingers (8 to 24 uA): `settling` 374 ns at ss_hot with 4 fingers
on the 14.5 pF line, 175 ns with 12 (16: 160 ns). The benches now carry 1.6 and 14.5 pF, and the rows
cluster_cbus_load and cluster_vref_load hold the layout to them.

**Static gain +3.3 to +4.4%** (`settling` static_error_pct, extracted core). Magic counts met4 over a MIM's
met3 plate as wiring straight through the capm, which screens it in silicon, and every top plate was
covered with met4: `signoff extract signoff/cluster.toml cluster_core` gave 32.0 and 31.8 fF between Tk and
Bk, in parallel with Csh, so the transfer's gain read Csh' / Cf with Csh' 4% above Cf (and 40.5 and
45.0 fF between INT and VSS and between C2 and VSS). Fix: each top plate is contacted by one via3 row
under a met4 strip 0.5 um wide across it. The same extraction now gives 3.6 and 3.4 fF (10.5 and 14.0 fF
for the integration capacitors, with INT's and C2's other wiring to VSS), static_error_pct is +0.017% at
tt and -0.014% at ss_hot, and the least cluster_c_high went from 1.526 to 1.465 pF (ss_cold).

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

**Layer rules learnt while drawing** (the kit's DRC decks): nfet_03v3_nvt is diffusion, poly, NSDM, LVTN,
HVI and LVID (81/60); thick-oxide diffusion needs 0.3 um to its own kind and 0.36 um to thin oxide; met3
must stay 1.34 um from any capm that is not its own plate, so the strip's met3 tracks stop 1.5 um short of
the array; no via2 within 0.1 um of capm.

**Frame B of `readout` no longer saturated at ff_hot** (extracted core: C_high 1.91 pF at cap high). The
bench's 28 us at 50 nA (8.7 Me-) was under the capacity. Fix: frame B at TINT 72 (36 us, 11 Me-).

**Every cluster's follower-load diode on one ISF line** (a review of the drawn cell; `cluster_cap` with the
ISF current changed, in a copy of the bench not kept). The core held its own ISF diode and the layout ran
ISF through the cell, so in a column the 128 diodes would share the bias block's 4 uA: 31 nA a follower,
which lifts SBUS - INT by 130 to 190 mV and the dark output with it, where the OTA's gain falls to 55 dB at
ss_hot. Fix: the diode sits in the bias block at the column's foot and ISF runs up the column as a gate
line to one mirror device a cluster. A column of 128 loads then draws 512 uA, which the array's power
budget has to hold (pending).

**Column lines of 2.1 kOhm** (a copy of `settling` with CBUS and the VREF line as RC ladders of 16
sections and the read cluster at the far end, at ss_hot). Every column line was one met2 track 0.32 um
wide, 2.1 kOhm over 128 clusters and 2.7 kOhm at ss_hot (res high, 85 C), too much for the reset, dump and
supply currents of VRST, VDUMP, VDD and VSS; with 2.7 kOhm on both lines the copy gave 259 ns of settling
and 291 uV of VREF error at 250 ns. Fix: met4 lines beside the met2 tracks of the supplies and references
in the strip, and CBUS on 0.7 um of met4 alone (README, Layout). With 487 Ohm on CBUS and 369 Ohm on VREF
the copy gives 183 ns and 24 uV; `settling` with its lumped lines gives 171 ns.

**C2 beside CBUS** (`signoff extract signoff/cluster.toml cluster_core`, first extractions with CBUS on
met4). C2 to CBUS read 0.147 fF, against 0.038 fF with CBUS on met2: Magic couples parallel edges of one
metal up to 8 um apart, and C2's two rises to met4 faced CBUS from 1.6 and 3.8 um. With VSS met4 beside
both rises 0.069 fF was left, from C2's met1 crossing beside CBUS's stub, and the same crossing beside
B2's stubs gave 0.239 fF from B2 to C2. C2 swings with INT while the column reads, so every cluster of a
column puts that charge into Cf. Fix: VSS met1 on both sides of the crossing too, which leaves 0.013 fF to
CBUS and 0.092 fF to B2 (0.056 fF before).

**VSS shorted to CBUS** (the match in `signoff extract`). C2's crossing was placed midway between the two
strips of column D above the CBUS strip, and the list it searched held D's gate stubs too, so C2 crossed
at 21.72 um and its lower VSS met1 line lay on CBUS's stub. Fix: only the drain-side strips count, and C2
crosses at 22.86 um, midway between B2's two stubs.

**Via3 in a met4 line 0.3 um wide** (KLayout m4.3, Magic met4.3 and met4.2): the VSS met4 beside C2's rise
could not enclose its via3 by 0.065 um. Fix: 0.4 um.

## Crossing corners

`make crossings` ran each block's shortest bench once at the four crossing corners of
`sweeps/crossing_corners.toml`, on the extracted cluster core with the column lines as distributed lines,
with the netlists and benches of commit cb918b2. Every row that these benches carry was met; nothing needed
mending. (An earlier pass, on the layout before the column lines were widened and the follower-load diode
moved, had met them too.)

| Corner | loop pm / pm_reset / gain | settling | injection | standby ratio / wake error | cluster_cap C_high |
|---|---|---|---|---|---|
| ss_cold_hv (ss, 1.98 V, -40 C, cap low) | 90.1 / 68.7 deg / 84.6 dB | 139.1 ns | 98.37% | 0.01094 / 0.044% | 1.469 pF |
| ff_hot_lv (ff, 1.62 V, 85 C, cap high) | 89.0 / 74.4 deg / 76.5 dB | 174.8 ns | 96.64% | 0.01127 / 0.013% | 1.849 pF |
| ss_cold_hicap (ss, 1.62 V, -40 C, cap high) | 90.7 / 66.4 deg / 80.7 dB | 142.6 ns | 97.44% | 0.01072 / 0.013% | 1.845 pF |
| ff_hot_locap (ff, 1.98 V, 85 C, cap low) | 89.0 / 76.2 deg / 80.4 dB | 181.8 ns | 97.34% | 0.01154 / 0.021% | 1.474 pF |

## Sequencer reset test and flow

**TINT = 255 never sampled** (`tests/sequencer_reset_tb.sv`, the run at TINT = 255, which left VSH1 low
throughout). The slot length 3 + 2 TINT half cycles is 513 at TINT = 255, but the half-cycle count and
the slot length were 9 bits wide, so the length wrapped to 1 and every slot ended at its first half
cycle: no pixel joined INT and nothing was sampled. TINT = 254 (511 half cycles) was still right. Fix:
the count and the length are 10 bits wide in `rtl/sequencer.sv`; TINT = 255 now integrates for
127.5 us and the existing testbench is unchanged.

**Flow constraints.** `make flow` takes `rtl/sequencer.sv` through the stock ORFS flow on sky130hd
(`flow/flow.sh`), repairs at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
and times the routed layout at both with derates of 0.95 early and 1.05 late. The port budgets of
`flow/sequencer.sdc` count from the registers' mean clock arrival:

| Ports | Budget |
|---|---|
| inputs (RANGE, SP, READY, TINT, RST_N) | arrive at most 100 ns after the rising edge, and not before it |
| outputs | valid 25 ns after the edge that launches them (225 ns of output delay against both edges), hold 0 |
| drive and load | a buf_4 on every input, 20 fF on every output |

No path needs an exception: the falling-edge flops and the outputs make half-cycle paths of 250 ns. The
built tree left 23 endpoints with hold or removal misses, worst -0.304 ns at RST_N's removal check on a
wake counter flop, because the inputs' hold budget is zero against a clock tree of about 0.7 ns. The
post-CTS repair brought them to its 0.1 ns margin with one hold buffer. The stage SDCs that ORFS writes
with `write_sdc` lose the derates, so `flow/stage.tcl` sets them again before each stage that places or
repairs.

## The model

The model (`model/slice_model.py`) is the slice as a chain of equations whose parameters the `model`
bench fits from its own block runs at the corner that signoff passes in. `model/blocks.sp` builds bias,
the column stage and the cluster as the settling bench does and reads pixel 1 from Csh1. An
operating-point sweep of the DI device against the detector node (10 pA to 300 nA) gives the EKV fit and
R_d, and four transients give the rest: a dark read, a 100 nA read with CT held 1.5 us, 120 nA for 14 us
into the clamp, and the low range. The bench then runs the whole slice under its sequencer for one frame
(TINT = 12, 50 nA on each pixel) and compares the four outputs with the prediction. The noise bench's own
deck runs on the same blocks for the .noise terms. `make model` prints the model over a current range
from that run's `model.json`. The whole bench takes about 1.5 min at tt (1m38s at commit 34438af). The
slice's run stops three slots after FVAL first rises, so it follows the sequencer's hold wherever it
ends.

| Parameter (`model` at tt, commit 34438af) | Value |
|---|---|
| C_high, C_low | 1.6542 pF, 0.8414 pF |
| INT at RST1's opening against VRST (high range) | +2.05 mV |
| DI: EKV slope against the detector node, R_d | 1.061, 1.00 GOhm (dark current 0.35 nA) |
| Follower gain at the reset level | 0.8728 |
| Column gain at the end of a 250 ns transfer | 1.0045 |
| Dark level (OUT after a read with no charge) | 1.0864 V: VCM 1.0954 V, RST1 +1.80 mV, BP -0.54 mV, CR -7.39 mV at OUT |
| Clamp | 1 nA at 0.370 V, 31.0 mV a factor of e |

At 50 nA and 6 us the model predicts OUT = 0.92603 V, and the slice gives 0.92620 to 0.92661 V over its
four pixels (error_pct_fs 0.075%). Its own capacity is 8.29 Me- (readout 8.31 Me- at tt) and its
cg_ratio 1.971.

**i(vpix) rang in the block runs** (`model`, the first block deck). The DI's own current, taken through a
zero source beside the detector's 500 fF, read 0.69 nA at alternate time points and negative values at
others, with the detector node steady at 0.351 V (0.35 nA through R_d). The trapezoidal rule rings in a
capacitor's current. Fix: the block runs integrate with Gear.

**Column gain 0.961** (`model` at tt, error_pct_fs 0.89%). The gain was taken as the readout bench's
post-processing takes it within one pixel, with OUT after CR standing in for CBUS in the transfer's
drive, but OUT sits 7.4 mV below CBUS once CR opens (CR's pedestal), 3.4% of a 0.21 V drive. Fix: the
drive uses CBUS, and the gain is the slope over two transfers (dark and 100 nA), so that the transfer
switches' own charge (2.4 mV at OUT) stays an offset of the dark level: gain 1.0045, error_pct_fs 0.065%.
The noise bench's xfer_gain at tt is 1.0044.

**Capacity 9.08 Me- against the transistors' 8.31** (`model` at tt, INT held at a hard floor, the lowest
INT of the 120 nA run). INT leaves its straight line gradually from about 0.26 V, where the clamp starts
to take the DI's current, and at 50 nA it settles near 0.25 V, not at the 0.22 V that it reaches at 120 nA.
Fix: the clamp's current is fitted as an exponential in INT from the 120 nA run (the DI's current less
C dV/dt), and INT under the DI and the clamp is solved in closed form. The model then gives 8.29 Me-.

**A mistyped Cint2 could not be planted in the drawn core.** The first planted model fault typed Cint2's
side as 15.94 um instead of 19.54 um, in the schematic and in `layout/cluster.py` alike. The layout script
places the cell around the capacitors' sides (the cell's height, the far column and C2's strap follow
them), and the patched core extracted with VDD shorted to VSS, VDI and VRST; sides of 17.54 and
23.54 um left C2, B1 or T1 unconnected (`signoff extract`). A fault that crashes is no catch, so the
planted fault is a swapped pair of ports instead (`tests/faults/rst2_ports_swapped.patch`: RST2 and
RST2B at the core's instance), which trades the two ranges' capacitance. With it the `model` bench at tt
(commit 34438af, patched copy) gives cg_ratio 0.511 (row model_gain_ratio missed), capacity_me 4.22 Me- and error_pct_fs 0.486% (row
model_agreement met).

**The slice's VCM starts 24 mV high at ss_cold** (`model` at ss_cold, commit e321224: error_pct_fs 4.9%,
not a row there; a copy of the model's slice deck that saved VCM). The slice fixture starts from an
operating point with CR open, the OTA's output at its rail (1.585 V) and CBUS at 0.97 V. When the
sequencer closes CR in its first half cycle, the output slews down and its kick through the OTA's input
lifts VCM from 1.1222 V to 1.1465 V within 0.5 us, and VCM's filter, already past its start-up bypass at
the operating point, holds it there for the whole run. The block runs start with CR closed and keep VCM at
1.1222 V, so the model's dark level sits 40 mV below the slice's, while the signal agrees (0.1785 V
against the model's 0.179 V). The agreement is 0.075% at tt (commit 34438af), 0.023% at ss_hot (e321224) and 0.14% at ff_hot
(3179cc0). The
power-up bench, with its real supply ramp and READY, is where this start belongs; until then a slice
bench's absolute dark level at ss_cold carries this offset.

## Start-up, long standby and the column

**The sequencer ran before the reference lines had started** (design review R16). refs now gives READY, its
start-up node STUP through two inverters, so READY rises after the bypass switches have opened; it goes
up through column and slice to the sequencer's READY input. The `powerup` bench raises VDD and IREF from
0 V over 40 us, releases RST_N from its own power-on reset (an RC on VDD and a comparator at 90%), and
drives the sequencer's outputs at a level that follows the rising supply, so no bridge lifts a gate above
VDD. READY comes 35 to 87 us after the supply is up. In this first version the first frame under FVAL
was judged against the run's third frame (within 0.04% of full swing at every corner); the reference is
now a frame at least 0.5 ms after READY, and both benches run at tight tolerances (see "The drift after
each start of the lines is the simulator's" below, which has the present figures).

Commit f4b8254, default tolerances, three runs at a time on shared cores:

| Corner | powerup first_frame_error_pct | ready_us (from 99% supply) | standby wake_error_pct | standby_ratio | ready_us (after SP) |
|---|---|---|---|---|---|
| tt | 0.0083 | 57.7 | 0.026 | 0.01096 | 69.8 |
| ss_cold | 0.036 | 35.5 | 0.150 | 0.01067 | 42.9 |
| ss_hot | 0.0096 | 86.5 | 0.036 | 0.01092 | 97.5 |
| ff_cold | 0.024 | 40.3 | 0.071 | 0.01104 | 52.8 |
| ff_hot | 0.028 | 77.1 | 0.036 | 0.01155 | 92.3 |

**A long standby left the filtered lines to droop** (R17). Standby (SP low) now discharges the start-up
ramp through one NMOS, so the bypass switches close through standby and stay closed for the 43 to 98 us
that the ramp takes after the wake, and READY holds the sequencer meanwhile. The lines follow their sources
down and back up, and no filter is left to its pseudo-diode's off current. The `standby` bench holds SP
low for 1001 us, with the clock stopped through standby and until READY rises, and measures the first
frame after the wake against the last frame before standby.

**The frames before standby were a wrong reference** (`standby`, tt, first run with 1 ms: wake_error_pct
0.356%). The bench started from the operating point, where the sequencer's bridges leave the control lines
at VDD/2; their first edges pumped VDI 3.7 mV above its source, and the pseudo-diode kept it there. The
re-armed bypass then put VDI back on its source, so the saturated pixel, whose clamp follows VDI, came back
2.9 mV away from a level that the operating point's bridge edges had made. Fix: the bench starts in standby and raises SP at
1 us, so both frames follow a start of the lines. wake_error_pct 0.062% at tt.

**The outputs drift for hundreds of microseconds after each start of the lines** (`standby`, ss_cold,
commit f4b8254: wake_error_pct 0.150%). Over the seven frames before standby pixel 2 (50 nA) rose 0.8 mV
and pixel 1 0.4 mV; the first frame after the wake came back to the first frame after the start, so it
sits 1.3 mV from the last. At the other corners the drift is smaller (wake_error_pct 0.026 to 0.071%).
A run of the same bench that also saved the lines (ss_cold) shows VCM and VDI climbing above their sources
by about 0.025 mV a frame (VCM 0.26 mV above V0 after seven frames, VDI 0.1 mV above VDIR), and the dark
pixel's detector settling by 1.3 mV with its 0.5 ms time constant; the first frame after the wake has all
three back where they started. The OTA's input kicks on VCM and the clusters' switching on VDI push charge
into the filtered nodes, and a pseudo-diode returns a node that sits above its source only by its off
current (a few picoamperes at 85 C, far less when cold, against the ~8 pA that VCM's climb implies), so the climb is not bounded by anything
in these runs. Refreshing the filters (closing the bypass for a short quiet time every frame) or a
filter that conducts both ways would bound it; neither is built. The row stays in `signoff/pending`, and
the powerup bench, whose reference is its third frame, reads the same drift only in part.

**The bypass leaves each filtered node a few tenths of a millivolt off its source.** After the switches
open, VCM, V0F and TOPRF sit 0.1 to 0.34 mV below their sources and VDI 0.25 mV above (refs alone, tt),
and the pseudo-diodes take seconds to remove that. It moves every output by about 0.03% of full swing
over the first hundreds of microseconds (visible as a drift of ~0.03 mV a frame in `powerup`), inside
both rows' 0.1%.

**A 1 ms standby with a running clock took over 10 minutes** (`standby`, tt: 10 min 39 s). ngspice kept a
breakpoint at every clock edge even after the clock was stopped by making both its levels 0. Fix: the
clock's delay is moved to 1 s while it is stopped, and the maximum step is 250 ns (the clock's and the
sequencer's edges set the steps while it runs). Against the old 20 ns steps the frames before standby
moved by at most 0.1 mV. A corner still takes 4.2 to 8.2 minutes with three runs at a time, the cold
corners the longest (powerup 2.3 to 4.9, array 4.7 to 7.4).

**A multiplied cluster was one cluster.** ngspice applies an instance's m only to the devices directly
inside the subcircuit it calls; the kit's devices are subcircuits too, so `xarr ... cluster m=127` gave
the devices once (a test deck with a kit transistor inside a subcircuit drew the same current with m=4
as without). The `array` bench is
a command bench: `benches/array.py` copies the run's cluster_core (extracted) and cluster_logic with every
device's m and every capacitor multiplied by 127, and runs `benches/array.sp` with those copies.

**The column's lines are driven for one cluster** (R18, `array`). On the one-cluster followers the column
of 128 clusters missed both rows by far at tt: INT ended its reset 194.5 mV off its dark level at 500 nA
and VDUMP at the far cluster sagged 295 mV (its lowest point 398 mV below the dark mean). Even in the dark
frames INT's reset level moved by tens of millivolts, because all 128 clusters also track their sample
capacitors' bottom plates on VRST and the follower sinks only its 12 uA bias. Smaller columns on the same
drivers, at tt (the bench's first version, TINT 8):

| N | reset_error_mv | dump_sag_mv (settled) | dump_dip_mv (lowest point) |
|---|---|---|---|
| 128 | 194.5 | 295.4 | 398.0 |
| 16 | 149.4 | 88.2 | 151.4 |
| 4 | 4.80 | 33.3 | 75.4 |
| 2 | 4.43 | 18.8 | 48.0 |

Fix for VDUMP: the follower on TOPRF now only makes the level (VDR), and a 5-transistor amplifier at
2 uA drives a native pass follower (4 x W=10 L=0.8, 4 uA of its own sink) so that VDUMP sits at VDR; the
dominant pole is 1 pF on the pass gate. The slice draws 0.892 mW at tt (was 0.881). At N = 128 (TINT 8):
dump_sag_mv 13.5 at 500 nA and 1.8 at 50 nA (tt), of which the line's 119 Ohm takes about 11 mV. The
dips when the clusters' dump switches move stay near 100 mV and settle within the slot.

With TINT 6 (commit f4b8254), N = 128:

| Corner | reset_error_mv | dump_sag_mv | dump_dip_mv |
|---|---|---|---|
| tt | 120.1 | 13.3 | 112.7 |
| ss_cold | 219.1 | 13.5 | 55.0 |
| ss_hot | 365.8 | 18.6 | 120.2 |
| ff_cold | 78.1 | 9.3 | 104.8 |
| ff_hot | 376.9 | 13.6 | 154.4 |

VRST is still the one-cluster follower, and no N of two or more holds its row. VRST needs a push-pull driver whose output conductance comes from a loop
rather than from its bias (a few millisiemens in the reset's tail, milliamperes at its start, and a sink
for the bottom plates' charge); its amplifier's noise would also reach the read noise, which has 8 to 13
uV left. That is a design of its own, and the row stays in `signoff/pending`.

No N of two or more holds either row. VRST needs a push-pull driver whose output conductance comes from
a loop rather than from its bias (a few millisiemens in the reset's tail, milliamperes at its start), and
VDUMP one that sources 192 uA at a fixed level. A flipped-voltage follower was considered and not built:
with the column's ~200 pF its two poles need either hundreds of picofarads of compensation or a
lower-impedance inner node, which is a design of its own. The rows stay in `signoff/pending`.

## The column's reset and dump drivers

VRST and VDUMP are driven by `netlists/column_drivers.sp`, a block at the column's foot beside refs.
Both lines copy REFR, a native follower on refs' filtered reset-level node TOPRF at the density of refs'
core follower, so the dark levels are those of the one-cluster followers they replace. VRST is a
push-pull source follower (native up, PMOS down) whose gates G and GP come from a replica branch held at
REFR by a slow amplifier. Twenty output fingers a side are always on (20 uA), and 180 more are switched
in by their drains while RST1, SP and READY are high (200 uA, about 10 mS). VDUMP is a native follower
regulated against REFR by an amplifier, with a 12.8 pF reservoir. The block draws about 41 uA more than
the two followers it replaces, averaged over a frame at TINT = 12 (`readout`, tt: 0.934 mW).

| `array`, N = 128 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| reset_error_mv at 500 nA / 50 nA | 8.00 / 1.04 | 10.8 / 1.21 | 2.62 / 0.641 | 10.2 / 1.20 | 4.57 / 0.808 |
| dump_sag_mv at 500 nA / 50 nA | 89.0 / 37.0 | 50.7 / 32.7 | 93.9 / 38.1 | 81.6 / 34.9 | 110.4 / 38.5 |

Neither row is met at N = 128, and no N meets the reset row at 500 nA (below). Smaller columns at tt
(N = 4 and 8 were run before READY gated the boost, which this bench does not exercise, and N = 16 also
with a 3.2 pF VDUMP reservoir):

| N | reset_error_mv (500 nA / 50 nA) | dump_sag_mv (500 nA / 50 nA) |
|---|---|---|
| 2 | 0.862 / 0.0863 | 4.46 / 1.43 |
| 4 | 1.130 / 0.156 | 8.78 / 2.76 |
| 8 | 1.528 / 0.146 | 16.5 / 5.16 |
| 16 | 2.42 / 0.242 | 48.4 / 18.7 |

**A follower cannot take charge back from VRST** (`array`, tt, first cut: a native follower of 40
fingers regulated by a replica loop, its sink boosted to 300 uA while RST1 is high). The reset error came
out at 93.3 mV, with INT ending each lit reset about 90 mV above its dark level, and the dump sag at
85.1 mV. In the array bench the 127 extra clusters are never read, so each sample capacitor still holds
its last sample when its pixel joins INT half a cycle into the reset. Its top plate then rises from the
saturated sample to the reset level and pushes 127 x 0.74 pF x 0.75 V (70 pC) into VRST through the
bottom plates, which a follower with a current sink cannot absorb in 250 ns. Fix: a PMOS follower pulls
VRST down, biased from the same replica.

**A fast replica loop put its noise on VRST** (`noise`, tt: read noise 398 uV). With the push-pull stage,
boosted by an 11 times larger replica current, `array` at tt gave 9.50 mV (500 nA) and 1.19 mV (50 nA),
but the amplifier's noise across its 10 MHz loop band reached VRST: a `.noise` of VRST on 3 pF (a
development deck, not kept) gave 239 uV, against 49 uV for the one-cluster follower. That noise is about
kT/C of the capacitance on G, so G must carry tens of picofarads and the loop must be slow, and a slow
loop cannot move G at each boost edge. Fix: the boost switches output width, not current density, so G
and GP stay where they are. G and GP carry 29 and 10 pF, and 0.23 pF from the opposite enable onto each
cancels the boost fingers' drain kick (18 mV on G at first). VRST's noise on 3 pF is then 48 uV, and
`noise` gives 289.2 uV at tt and 293.5 uV at ss_hot. The amplifier's PMOS loads are W=32 L=1: with W=16
L=8 the load needed 1.3 V of Vsg at ss_cold, the pair fell into triode and VRST sat 94 mV below REFR.

**A boost through the wake hold** (`standby`, tt: standby_ratio 0.00787, wake_error_pct 0.111%). The
sequencer holds every pixel in reset until READY, and the bench takes its full current in that hold, so
the boost ran through the whole window at 200 uA. Fix: READY gates the boost too. `standby` then gives
0.01087 and 0.074% at tt, 0.01081 and 0.046% at ss_hot.

**The reset error has a floor in the cluster** (a copy of `array` at N = 16 with the drivers' nodes
saved, tt, not kept). INT ends a lit reset below the far end of VRST: the pixel that joins INT half a
cycle into the reset integrates its photocurrent through RST1 (W=8, about 1.2 kOhm) until RST1 opens. At
500 nA that is 0.6 mV in every cluster (INT 1.08710 V against 1.08770 V at the far end of VRST), and the
column's N x 500 nA adds its drop across the line (113 Ohm to the middle at 27 C) and the driver's output
resistance (about 100 Ohm in the reset). `array` at N = 2 gives 0.862 mV at 500 nA, so no N meets the
0.2 mV row at 500 nA with any driver at the foot. Joining the next pixel after RST1 opens, or an RST1
several times wider, would remove the floor.

**The dump line dips at the start of every reset** (`array`, tt, VDUMP at the far cluster). Between edges
VDUMP sits 14 mV under its dark level at 500 nA (11.4 mV of it the line). When RST1 rises it falls for
about 200 ns: by 39 mV in the dark frame, from the clusters' control edges, and by 92 mV at 500 nA,
where the pixel that goes to dump also pulls its drain node up from the saturated INT. The 127 clusters
draw that charge at once and the follower answers in tens of nanoseconds. A 12.8 pF reservoir in place
of 3.2 pF did not lower the figure at N = 128 (84.6 mV with 3.2 pF and the earlier VRST stage, 89.6 mV
with 12.8 pF), and neither did 160 more follower fingers switched in while RST1 is high, as on VRST
(93.5 mV at 500 nA and 51.3 mV at 50 nA, a copy of `array` at tt, not kept). With an ideal source at the
dark level in place of the driver (another copy, tt) the far cluster still falls 41.7 mV at 500 nA and
8.2 mV at 50 nA, so the line and the clusters alone miss the 20 mV row at N = 128. The dump charge has to
be held in each cluster, or the dump switch opened onto a node already at VDUMP.

## The drift after each start of the lines is the simulator's

**VCM and VDI climb because the transient loses charge balance on them, not because anything pushes
them.** We ran a development copy of the `standby` bench (it starts in standby, raises SP at 1 us and
runs 300 us of frames after READY, saving the refs' inner nodes and the currents of the pseudo-diodes
and bypass switches) at ss_cold on commit 77c6455. Over 14 frames VCM - V0 went from 0.070 to 0.419 mV
and VDI - VDIR from -0.024 to 0.285 mV, as in the standby bench. Yet the drain, source and junction
currents of XRM, XSSM, XRDI and XSSD averaged less than 1e-15 A after READY (-6e-17 A into VCM), where
VCM's climb needs 7.6 pA on its 6 pF. The kit's nfet_01v8 and pfet_01v8 have no gate current
(igcmod = igbmod = 0), and the pseudo-diode's forward conduction at -40 C needs a few hundred
millivolts. The largest kick on VCM is 43 mV below V0 for about 80 ns, when CR closes after the
saturated pixel's read and the OTA's input pair switches fully; it carries femtoamperes through the
pseudo-diode. V0F and TOPRF, whose kicks are a few millivolts, do not climb. At ss_hot the climb is the
same (VCM - V0 from 0.045 to 0.362 mV over 14 frames).

The same deck with tighter tolerances holds both lines. At the default tolerances a node held by
~1e12 Ohm keeps whatever charge error each large kick leaves, and the outputs also jitter by several
tenths of a millivolt from frame to frame, which is 0.05 to 0.1% of full swing. Runs of the development
deck at ss_cold, 14 frames, three runs at a time on shared cores:

| Variant | VCM - V0 (mV) | VDI - VDIR (mV) | largest output move (mV) | frame to frame (mV) | run time |
|---|---|---|---|---|---|
| default tolerances | 0.070 to 0.419 | -0.024 to 0.285 | 1.27 | 0.64 | 6.5 min |
| 12 pF on VCM, 4 pF on VDI | 0.036 to 0.161 | -0.024 to 0.146 | 0.86 | 0.99 | 6.1 min |
| reltol 3e-4 | 0.071 to 0.285 | -0.024 to 0.221 | 0.66 | 0.38 | 9.5 min |
| reltol 1e-4 | 0.071 to 0.140 | -0.024 to 0.133 | 0.27 | 0.14 | 12.5 min |
| abstol 1e-14, chgtol 1e-16, vntol 1e-8 | 0.071 to 0.126 | -0.024 to 0.124 | 0.29 | 0.44 | 9.1 min |
| all four tightened | 0.071 to 0.080 | -0.024 to -0.029 | 0.073 | 0.061 | 19.8 min |

Larger capacitors only slow the climb and leave the jitter, so the circuit is not changed: the start-up
bypass, READY and every filter stay as they are. The `standby` and `powerup` benches now run with all
four tolerances tightened (reltol 1e-4, abstol 1e-14, chgtol 1e-16, vntol 1e-8), which costs about three
times the run time (standby at ss_cold: 13.8 min against 4.2 min). With them the standby bench reads
wake_error_pct 0.0086% at ss_cold, where it read 0.150% at the default tolerances.

**The power-up reference is now a frame long after start-up.** The bench stops the clock in the reset
after the first frame, restarts it 0.54 ms after READY and ends two complete frames later, and
first_frame_error_pct compares the first frame with the last. post.py requires the reference to start at
least 0.5 ms after READY, the pause to fall in a reset after the first frame is read, and a whole frame
to run between the pause and the reference. At the default tolerances this reference read 0.0987% at
ss_cold (the dark pixel 0.85 mV above the first frame, and 0.48 mV from the frame before it), so the
default tolerances cannot judge this row. The circuit is unchanged, so the other benches stand (the
circuit and their decks as at 77c6455): read_noise_uv 287.1 at tt and 291.4 at ss_hot, readout power_mw
0.892 at tt, settle_ns 156.3 at tt and 183.9 at ss_hot.

With the tight tolerances and the new reference (`powerup`, commit 7af5570, three runs at a time):

| Corner | first_frame_error_pct | ready_us | reference_us (from READY) | run time |
|---|---|---|---|---|
| tt | 0.0074 | 57.8 | 568.9 | 8.5 min |
| ss_cold | 0.031 | 35.5 | 569.1 | 7.8 min |
| ss_hot | 0.0049 | 86.5 | 569.1 | 8.5 min |
| ff_cold | 0.0070 | 40.4 | 569.3 | 8.2 min |
| ff_hot | 0.0065 | 77.2 | 569.0 | 7.9 min |

With the tight tolerances (`standby`, commit 7af5570; ss_cold from a copy of the same deck on commit
77c6455's circuit, with the option line after the slice's include):

| Corner | wake_error_pct | standby_ratio | ready_us (after SP) | run time |
|---|---|---|---|---|
| tt | 0.0084 | 0.01096 | 69.8 | 10.5 min |
| ss_cold | 0.0086 | 0.01067 | 42.9 | 13.8 min |
| ss_hot | 0.0052 | 0.01092 | 97.5 | 8.1 min |
| ff_hot | 0.0036 | 0.01155 | 92.3 | 8.9 min |

ff_cold has not been run with the tight tolerances yet, so wake_error stays in `signoff/pending`.

## The first frame after a hold: the drivers' boost history

**startup and wake_error missed at ff_cold and ff_hot once the column drivers came in** (0.1105 and 0.1135%;
0.1099 and 0.1105%; `make test`, commit 32d79b0). In both benches only the first read under FVAL was off:
pixel 1 of the first frame, 0.86 to 0.93 mV below its steady value at the two fast corners, and the rest
of the frame within 0.1 mV. The `powerup` bench at ff_hot on commit 8fd90e1, with the drivers' nodes
saved as well, showed why. VRST at the end of the first frame's reset was 1.06964 V, against 1.0704 V at
every later reset; G was 1.9 mV higher and GP 5.4 mV lower than at a later reset's end.

*Cause.* The boost (EN = RST1 and SP and READY) switches 180 output fingers in by their drains. Each
switch-on kicks GP by about +23 mV and moves G through the replica loop, which takes several
microseconds to settle. A normal reset lasts two half cycles (0.5 us), so it ends with part of that kick
still on G and GP. The first frame's reset, though, ended a 20 us wake hold in which RST1, and so the
boost, had been on throughout, with G and GP settled. The reset level at a reset's end therefore
depended on how long the boost had been on, and the first frame's pixel 1 was reset to a level 0.8 mV
away from every later one. A deck of bias, refs and column_drivers alone (not kept in the project)
showed that this difference changes sign over the corners. At TINT 8 and the present 0.23 pF
compensation it was -0.92 mV at ff_hot, -0.99 at ff_cold, +0.87 at ss_hot, +1.0 at ss_cold and +0.1 at
tt (ss lies within the row only because its swing is larger). So no compensation capacitance nulls it at
every corner: 7 x 7 um nulls ff_hot and leaves -1.46 mV at ff_cold. Faster gate nodes (G and GP 4 to 9
times smaller, twice the amplifier's tail) removed the memory between resets but made the first reset
worse (0.06 to 2.0 mV), because the larger kick then has as little time to settle in 0.5 us.

*Fix.* In the sequencer: through the wake count (the 40 clocks after SP, READY and RST_N are all
high), no pixel is on INT and RST1 keeps the slot's rhythm, two half cycles closed a slot. The rhythm's
phase is set when the count starts, h = (1 - 2 x 40) mod L, so the first frame's reset is the next in it.
The drivers then meet the first frame's reset with the history that they have before any other reset.
The same block-alone deck, with 20 us of that rhythm after a long hold, gave the first reset's level
within 0.001 mV of the steady one at all five corners, at TINT 8 and at TINT 2. A fixed low time before the
first reset without the rhythm is not enough: after a long hold, RST1 open for the slot's low time alone
left 0.58 to 0.84 mV at TINT 2 (ff_hot, ss_hot), because G remembers several slots. The testbench
checks the rhythm on a second instance with the 40-clock count and TINT 3, and fails on the previous
RTL. The flow on the new RTL: setup slack 22.855 ns, hold slack 0.107 ns, no route violation (`make flow`,
commit a1e12cc); 22.891 and 0.104 ns once the slot length became one function (`make test`, commit e2d69f1).

With the fix (`make test` on a clean clone, commit b489f52), both rows are met at every corner:

| Corner | startup (first_frame_error_pct) | wake_error_pct | standby_ratio |
|---|---|---|---|
| tt | 0.0133 | 0.0121 | 0.01087 |
| ss_cold | 0.0343 | 0.0119 | 0.01053 |
| ss_hot | 0.0108 | 0.0091 | 0.01081 |
| ff_cold | 0.0077 | 0.0087 | 0.01097 |
| ff_hot | 0.0087 | 0.0056 | 0.01152 |

The rows whose benches run the sequencer moved little against the run of commit 32d79b0: crosstalk by
0.0016% of full swing at most, gain_ratio by 0.018 at most (1.933 to 1.973, 1.919 to 1.987 before) and
array_reset_error by 0.008 mV at most.

*Left.* The fix makes the history before the first frame's reset that of a running frame, not the
drivers independent of it. A TINT change between frames changes the low time before the next frame's
first reset, so that frame's first read is expected to move by a fraction of a millivolt (after a long
hold, the block-alone deck gave 0.29 mV at ff_hot and 0.46 mV at ss_hot for RST1 open 2.5 us before a
reset instead of 4.25 us; a TINT change itself has not been run). A clock stopped inside a frame, as the
`powerup` bench does after its first frame, gives the read after the restart the same offset as before
this fix; the bench's reference frame starts a whole frame after its restart.

## A column of clusters

A column of 128 clusters now shares one column_logic at its foot, each cell decodes its own transfer from
CT, SEL and SW, and the sequencer reads N clusters a slot. The figures below are from development runs of
single benches (`signoff sim`, one corner unless named) on the tree as it stood, which were not kept, and
from the sign-off run named at the end.

**The benches' clock took half their time steps.** In `readout` at tt, 20,334 of 32,383 accepted time
points lay within 10 ns after a clock edge: the pulse source's two breakpoints an edge, its 1 kOhm and
0.2 pF line and the bridge's threshold each forced a run of small steps, at edges that reach only the
sequencer. A digital oscillator halved the points (62 us of `readout`: 10,867 to 5,309), but fed straight
into d_cosim it failed `linearity` with "time reversal in Icarus Shim VPI": an event at a clock edge
advanced Icarus to that time, and a rejected analog step then went back before it, which Icarus cannot
undo. Fix: the oscillator, gated without glitches by a flop on its falling edge, drives the clock node
through a bridge with 1 ns edges, and only the sequencer's input bridge reads that node, so the sequencer
still sees each edge at an accepted analog point (`benches/sequencer_inputs.inc`). A maximum step of
100 ns instead of 20 ns in `linearity`, `offset`, `injection`, `overload` and `ranges` moved no output by
more than 0.07 mV (62 us of `readout` at tt); a deck at 20 ns and at 100 ns gave nl_pct 0.0532 and
0.0534 (`linearity`, tt, range 1). Against the pulse source every output moved by up to 0.27 mV, at the
level of the solver's own noise at default tolerances (0.1 to 0.5 mV from run to run, as noted above),
and nl_pct from 0.045 to 0.053 (tt). With the column's logic and tracks added to the slice the gain
shrank again: `linearity` at tt took 8.5 CPU minutes against 10.4 for the slice of commit 8b9b397, both
run side by side on the shared cores. The rest came from less simulated time: `linearity` runs four
frames inside 10 to 90% of the swing and the saturating one (five frames, 348 us, instead of eight,
468 us), `standby` lets SP fall 70 us after READY (two frames) instead of at 215 us, and the two
sign-off configurations run side by side in `make test`.

**A cluster's local drive edges became the track's.** With column_logic at the foot, BPk and VSk reach
the far cluster through 2.4 kOhm of met2 and 128 clusters' load, with 5 to 8 ns edges instead of the
local logic's fraction of a ns. The delay at the foot keeps BPk's opening 3.7 to 11.9 ns ahead of VSk's
at the far cluster (`array`, five corners), and 4.8 to 13.6 ns in the block bench `column_logic`. The
held sample moved more against the tracked one: sample_error_pct 0.064 to 0.072% at five corners
(`readout`), against 0.021 to 0.034% with the local logic; the row's 0.1% is met.

**column_logic leaked at ff_hot.** With the small PMOS at L = 0.18 and the drivers' PMOS at 0.15 the
block drew 15 nA from VDD at ff_hot; the kit's pfet leaks 44 nA/um at L = 0.15, 0.15 nA/um at 0.18 and
0.007 nA/um at 0.2 there, and the drivers hold 224 um of PMOS. Fix: every PMOS at L = 0.2, 4.7 nA
(`column_logic`, ff_hot).

**The control tracks' load from gate widths was a third of the drawn one.** The first track model took
each cluster's gates on a line (1.35 fF/um of NMOS width) and 0.1 fF/um of wire: 5.3 fF a cluster on
SWITCHn. An ac run of the extracted core, each port driven in turn with the others at their idle levels
(tt), gave 9.9 to 21.1 fF on the column lines (SWITCHn 17.3 to 18.2 fF, SEL 28 fF), because every line
crosses the others and the plates in the cell. `netlists/column_tracks.sp` now takes those figures,
rounded up, and the `array` bench simulates its clusters' own extraction.

**The pixel's join after RST1 kicked VRST into the first read.** With the join moved to half a cycle after
RST1 opens (the pixel's photocurrent no longer flows through RST1), the first `array` run at tt read the
cluster at the foot 4% low in gain and 10 mV off in the dark. At the join every sample capacitor of the
column starts to track with its bottom plate on VRST, and the step of its top plate drives charge into
the line: VRST rose 80 mV in the dark column and up to 600 mV in the lit one, after the boost had ended
with RST1, and was still 5 to 27 mV off when the next read's CT closed (a development copy of `array`
with the lines saved, tt). The 128 transfer PMOS's wells sit on VRST, so that step reached CBUS and OUT.
Read 0 had its CR one half cycle before the join and its CT one after it. Fix, in the sequencer: a
BOOST output that the column drivers take instead of RST1, on from the reset through the join, and reads
that never take the free half cycle or the join (the join falls between two reads, with the boost's end
on the next CR). The slot is then the longer of the reads and the integration, rounded up to a read:
at N = 4 and TINT 8 it takes 24 half cycles, at TINT 9 only 22, which the `array` bench uses.

**The followers left INT a pedestal of 45 mV.** With the join after RST1, INT started each integration
about 45 mV above VRST (`array`, tt: 1.1367 V at the reset's end, 1.135 V 100 ns after the join).
From the sample to the join no pixel is on INT, so no follower is powered (their drain selects follow the
pixel switches) and the ISF load pulls SBUS to ground; the join brings SBUS back up by about 1.2 V, which
reaches the floating INT through the gate-source capacitance of all four followers. Before, the join
came while RST1 was still closed, which absorbed it. The pedestal is the same for every pixel and signal:
the dark level moved from 1.087 to 1.128 V (`model`, tt) and the output swing grew with INT's. The model's
block runs still joined the pixel before RST1 opened, so model_agreement read 5.42% (`model`, tt); with
the block runs on the slot's own timing (the pixel joins 250 ns after RST1 opens, the capacitance fitted
from the join) it reads 0.21%.

**The array's gain figure took the two capacitors' pedestals for gain.** Measured as pixel 2 against
pixel 1 (Csh2 against Csh1) with unequal currents, the four read clusters' gains spread 3.1% in the dark
column (`array`, tt): pixel 2's INT fell about 6 mV further than its charge (1.58 pF where pixel 3 gives
1.66 pF), an offset that a smaller charge turns into more apparent gain. Fix: the gain is taken from
pixel 3 against pixel 1, both on Csh1, and pixel 2 saturates for the full swing beside dark pixel 4 on
Csh2. The dark column's spread fell to 0.54 to 1.30% (five corners), still above the row's 0.5%: pixels
3 and 1 still differ by a fixed 1.4 mV (tt), which the unequal currents (45 to 120 nA) spread over 0.8%.
That offset is not traced yet; the slice shows pixel 1 reading 2 mV above pixels 2 to 4 at equal light
(`readout`, tt), where the slice with the local logic read them within 0.3 mV.

**A lit column drags VDI by 150 to 170 mV.** VDI is a filtered node, and with the other 124 clusters at
500 nA their detectors pull it down through the DI devices' gates (A2): -149 to -172 mV between the dark
and the lit frame (`array`, five corners). Each read pixel's detector must then give up 500 fF x 0.15 V
before its DI conducts again, so a 45 nA pixel loses a third of its charge in the first lit frame: the
lit column's gain spread reads 19.8 to 31.9% and a dark pixel moves 0.46 to 1.62% of full swing. Both
rows (column_gain_spread, column_crosstalk) wait for VDI's drive at the foot, with array_reset_error,
which reads 1.29 to 2.01 mV now that no photocurrent flows through RST1 (3.4 to 10.5 mV before).

**The array bench ran 18 minutes a corner.** Four read clusters, each extracted, the column's logic and 22
tracks, and four reads a slot made every step dearer and every slot busier. Fix: KLU (1.4 times faster
on the same deck, the outputs within 1 uV), two frames (dark, then lit) instead of four, and TINT 9:
7.3 CPU minutes at tt.

**Pixel 1 reads 2.15 mV high, and the cause is the drawn core.** `readout` at tt (commit 7a07158), frame
A (50 nA on each pixel in turn): on the extracted core the four pixels read 968.30, 966.09, 966.36 and
966.00 mV, pixel 1 +2.15 mV and pixel 3 +0.21 mV against the mean of pixels 2 to 4; on the schematic
(`--schematic`) all four read 955.67 mV. The extraction couples the pixels' own nodes unequally: the DI
drain of pixel 1 (dr1) has 3.15 fF to X1B and 3.12 fF to pixel 4's follower drain (fd4), which the other
drains lack, and the follower drains couple 7.16 (fd1), 3.44, 1.41 and 1.41 fF (fd4) to SBUS. Which
coupling gives the 2.15 mV is not traced. The offset bench's figure is pixel 1 against the mean, so the
30 samples of the sign-off run of 896935a have a mean of +2.11 mV; signoff's sigma is taken about the mean
(3.842 mV), and the RMS about zero is 4.33 mV, both within the row's 5 mV. The same offset, pixel 3
against pixel 1, is the dark column's apparent gain spread (`array`, `make column`). A layout that gives
the four pixels' nodes equal coupling is the fix; it is not drawn yet (open item pixel-coupling).

**A frame of the whole column (`make column`) was run up to 32 clusters, not at 128.** The bench reads
every cluster of a column of K (the sequencer at N = K, TINT 2, each cluster its own extraction, pixel 2
saturated and pixel 3 at 50 + 3c nA in cluster c), outside the sign-off. At tt, commit 5c67e31:

| K | Reads | gain_spread_pct | gain_mean_uv_per_ke | dark_spread_mv | swing_min_v | bp_lead_ns | Run |
|---|---|---|---|---|---|---|---|
| 8 | 32 | 1.7063 | 86.67 | 0.446 | 0.9045 | 7.43 | 158 s |
| 16 | 64 | 1.9152 | 84.91 | 0.443 | 0.9114 | 7.32 | 737 s, beside 12 other runs |
| 32 | 128 | 1.0838 | 81.55 | 0.436 | 0.9149 | 7.10 | about 3,050 s |

Every cluster was read in its turn under FVAL, the sample order held at the last cluster (BPk 7.1 to 7.4 ns
ahead of VSk), the dark level spread by 0.44 mV along the column and the full swing stayed above 0.90 V.
The gains spread 1.1 to 1.9%, above the 0.5% of column_gain_spread; this bench spreads the clusters'
currents from 50 to 143 nA at K = 32, so the fixed pixel 3 against pixel 1 offset (about 1.4 mV, not
traced, as in `array`) passes for gain as it does there. The mean gain falls from 86.7 to 81.5 uV/ke- as
K and the largest current grow; not traced. The run's time grew about four times for each doubling of K
(twice the clusters and nearly twice the simulated frame), so a 128-cluster frame would take about 14
hours on one core (an estimate from these runs); it was not run. A run of K = 64 was stopped unfinished
after 3 h 16 min of CPU time (estimated at about 3 h 45 min). ngspice's Icarus link (its source,
icarus_shim.c and vpi.c, read) passes at most 32 bits a port, so with the row selects in one output of
13 + K bits the selects above bit 31 would be lost from K = 20 on: the first runs of K = 32 and 128 were
stopped unfinished. The column bench's sequencer now gives them in four 32-bit ports
(`benches/sequencer_cosim_column.sv`), with the same figures at K = 8 to the printed digits.

## Sign-off time

**The sign-off took 72 minutes on a clean clone** (`.ci/run` on commit d5f2d95, 4306 s, with two
development runs beside it for its first half hour). The start-up and standby benches took 43% of its
CPU time: 23 to 24 minutes a corner for `powerup` and 19 to 21 for `standby`, against 4 for `readout`
and 7 for `linearity`. Their time went into the running clock, not into the long pauses: with reltol
1e-4 each control edge took 150 to 500 time points, about 600 a microsecond while the sequencer ran,
and the 1 ms of standby with the clock stopped took 5,628 points in all (`powerup`, tt). Fix, in two
steps. `powerup` now runs the standby and the wake after its reference frame, so one transient makes
every figure of both benches (first_frame_error 0.0110%, wake_error 0.0079%, standby_ratio 0.01087 at
tt). Its absolute tolerances stay tight and reltol returns to its default: at ss_cold that took 538 s
against 1007 s, with first_frame_error 0.0099% against 0.0088%, wake_error 0.0122% against 0.0123% and
standby_ratio equal. KLU solves the other system benches' matrices (`benches/slice.inc`): `ranges` ran
1.2 times faster at tt with the same figures to five digits, and gave cg_ratio 1.94359 at ss_cold
against 1.94357. In `powerup` it stalled in the supply's ramp (8.4 us of transient in 5 minutes, against
60 us in 43 s with the default solver, ss_cold), so that bench keeps the default.

`linearity` ran five frames, the last at TINT 64 (high) or 80 (low) only to saturate and give the full
swing: 38% of its simulated time. Pixel 4 now carries 500 nA, which saturates it in every one of the four
frames, and pixels 1 to 3 carry the sweep; nl_pct comes from the mean of pixels 1 to 3, the full swing from
the mean of pixel 4's four outputs, and post.py refuses a run in which pixel 4 spreads by more than 1% of
the swing. `signoff sim` of commit 13263aa with this bench: nl_pct 0.2268% at ss_cold high (0.241% in the
five-frame bench of d5f2d95), 0.1033% at ss_cold low, 0.0423% and 0.0224% at tt high and low; the four
runs took 59 s side by side.

Those TINTs (10 to 40 high, 12 to 48 low) were the five-frame bench's, and its frames reached only 51 to 70%
of the swing (sign-off run of f9a1541): the top of the row's 10 to 90% window was never sampled. A frame's
swing per TINT varies 1.25 times over the corners, so the TINTs are now set by the two extremes: the lowest
above 10% of the swing at the slowest corner, the highest below 90% at the fastest, 8, 21, 34 and 48 high
and 10, 28, 46 and 64 low. `signoff sim` at all five corners (commit f1518c3 with this deck): the frames
span 11 to 84% of the swing, the highest at 67% or more; nl_pct 0.0342 to 0.2413%, the worst at ss_cold
low (0.0485 and 0.0734% at tt low and high). The longer frames cost about 20% more simulated time.

On the machine that runs the sign-off now, `.ci/run` on a clean clone of commit b8b01ed took 688 s with
every bench dispatched in the locked rows' order on 8 cores. Its runs added up to about 5,000 CPU seconds:
`powerup` 1,035 (five runs of 202 to 217 s), `array` 671, `offset` 502 (30 runs of 17 s), `linearity`
499, the flow about 810 on its 4 threads, `overload` 274, `readout` 231; the three planted faults ran
for 54 s after the last row. The 8 cores were busy from the first bench to the last, so the wall time
follows the CPU time. The longest single run was the flow's, 369 s at N = 128: global placement took ten
routability passes (159 s), since 141 output pins crowd a core at 40% utilisation and density 0.60, and
it was dispatched after `powerup`, so that it ended the rows at 633 s. At 30% and density 0.45
(flow/config.mk) placement takes four passes and the flow 166 s, with setup slack 22.526 ns, hold slack
0.203 ns and no violations (`make flow` of b8b01ed with that change; 30% alone gave 194 s, 20% 186 s,
and placement without its routability passes 215 s).

Two further cuts were tried and not kept, since each moved figures that the rows judge:
- A wake hold of 8 cycles (4 us) in the benches' sequencer build, with the `offset` run cut from 37 to
  21 us: `signoff sim` of offset at tt, 8 samples, gave pixel_offset_mv 3.590, 6.288, -3.461, 4.148,
  2.981, 5.364, 4.278 and 1.763 against 3.165, 5.802, -3.919, 3.644, 2.952, 4.892, 4.244 and 1.757 with
  the full hold. The first frame still settles from the benches' operating-point start (open item
  bench-start), so the benches keep the product's 40 cycles.
- ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device (the sequencer's
  bridges); `set xtrtol=7` keeps 7. `powerup` then ran in 87 s instead of about 140, but settle_ns moved
  from 168.51 to 164.61 ns at ss_cold (`readout`), and first_frame_error from 0.0083 to 0.0144% and
  wake_error from 0.0097 to 0.0035% at tt (`powerup`): the truncation tolerance matters to both rows, so
  the benches keep ngspice's setting.

`.ci/run` on a clean clone of f9a1541 (both changes) took 625 s, exit 0, with the same verdicts: the flow
ran 260 s beside the benches and ended at 502 s, `array` ended the rows at 573 s, and the faults took 52 s
after them. The CI's own last report, of 13263aa, was 2780 s, about four times what the development
machine took for nearly the same work, so the 30-minute aim is still open there (`ci-time` in
signoff/pending). With the linearity TINTs that span the window (below), `.ci/run` of 896935a took 640 s.

**Lost sequencer events (not traced).** `signoff sim` of `linearity` at the five corners and both ranges,
with four `make column` runs and two other `signoff sim` runs beside it (about 16 runs on 8 cores), failed
at ff_hot in both ranges: post.py found no transfer ending where FVAL rises. The saved waveforms show that
CR did not rise with RST1 at 1 ns (the sequencer's hold sets both) and that VSH1 did not rise at 23.01 us,
while the sequencer raised FVAL as for a good frame: the analog side missed outputs that the sequencer had
given, and the run's time points parted from a good run's at the sixth point (1 ns). The same deck through
`signoff sim` alone, and 30 runs of it with signoff's ngspice settings (16 of them side by side), gave every
event. The cause lies in ngspice's link to Icarus (d_cosim, ivlng); it is not traced. Here post.py failed
the run; a lost event elsewhere need not stop a bench's post. Open item cosim-events.

## Slice power at short integration times

**The slice drew 1.173 mW at TINT 2** (`readout`, tt, commit b562710: 1.1731 mW over a frame at TINT 2,
1.0864 mW at TINT 3, 0.9405 mW at TINT 72). The readout bench took its power over the saturating frame at
TINT 72 alone, where BOOST is high for 4 of 148 half cycles, so the row was met while the datasheet allowed
TINT 2 to 255. The bench now runs a frame at TINT 2 and one at TINT 3 after frame B, and the row
slice_power_short takes the larger (1.0 mW, tt); a single frame at a new TINT reads within 0.04% of the
second one at the same TINT (1.1731 and 1.1727 mW at TINT 2).

*Cause.* BOOST was high from each reset through the join. At TINT 2 the slot's one read comes before the
join, inside the reset, so the boost ran for 8 of the 12 half cycles; at TINT 3 for 4 of 10. The drivers'
180 boost fingers drew about 190 uA more meanwhile. With BOOST held low (a development copy of the
sequencer) the same frames draw 0.9488 and 0.9551 mW, so the boost may add at most 25 uA averaged over the
10 half cycles of a TINT 3 slot. At N = 128 and TINT 2 the old rule would have kept the boost on through
516 of the 520 half cycles of a slot.

*Attempts* (`readout` at tt, development copies of commit b562710, power at TINT 2 and TINT 3):

| Boost windows | Boost fingers | TINT 2 (mW) | TINT 3 (mW) |
|---|---|---|---|
| from the reset through the join (as built) | 180 | 1.1731 | 1.0864 |
| h = 1, 2 and hj-1, hj | 180 | 1.0572 | 1.0864 |
| h = 1, 2 and hj-1, hj | 60 | 0.9873 | 1.0006 |
| h = 1, 2 and hj-1, hj | 40 | 0.9747 | 0.9856 |
| h = hj-2 .. hj (hj-1, hj with reads before the join) | 50 | 0.9647 | 0.9836 |

*Fix.* The sequencer raises BOOST only where VRST takes charge: the first two half cycles of the reset,
and the free half cycle with the join (one run, h = 1 to 4, when no read comes before the join). It is
off through every read, so its cost is four half cycles a slot whatever N and TINT are, and TINT 3 has
the slice's shortest slot. The drivers switch in 40 boost fingers (60 uA boosted), with the enable switches
and the kick-cancelling capacitors scaled to them. The last row of the table put the boost on the reset's
tail instead of its start and gave the column a larger reset error (`array`: 4.62, 16.83 and 20.25 mV at tt,
ss_cold and ss_hot): the reset's first half cycle, where 124 lit INTs return to VRST, needs the boost most.

`signoff sim` of every bench at the five corners on commit 2ea90d3 (the fix) held every row that was met
before: slice_power_short 0.9856 mW at tt (TINT 3; TINT 2 0.9747 mW; in the low range 0.9912 and 0.9792 mW),
power_mw 0.9337 mW at TINT 72, capacity 7.92 to 9.59 Me-, settle_ns 140.0 to 190.9 (`readout`) and
131.3 to 189.2 (`settling`), phase margin 89.0 to 89.8 deg, injection 96.6 to 99.2%, gain ratio 1.944 to
1.962, first_frame_error_pct 0.0030 to 0.0123%, wake_error_pct 0.0026 to 0.0159%, standby_ratio 0.01054
to 0.01144, crosstalk 0.023 to 0.028%, nl_pct 0.031 to 0.239%, read noise 275.4 to 293.5 uV, offset
sigma 3.842 mV (tt, 30 samples), model error 0.246% (tt), and the flow's setup and hold slack 22.569 and
0.170 ns with no route violation (`make flow`). INT's reset level now moves less with TINT: 1.09144,
1.09157 and 1.09149 V at TINT 12, 2 and 3, against 1.09126, 1.09047 and 1.09150 V before (`readout` at
tt, development copies of both with INT printed before each join).
Power at the other corners is not a row: 0.84 to 1.13 mW at TINT 3, the most at ff_hot.

The weaker boost costs the column its reset level. `array` (N = 4, TINT 9, the boost h = 1 to 4 in both),
runs of commit b562710 (before) and 2ea90d3 (after), all listed misses but the dump sag and sample order:

| Corner | reset_error_mv | crosstalk_pct | gain_spread_pct (lit) | gain_spread_dark_pct | dump_sag_mv |
|---|---|---|---|---|---|
| tt | 1.773 / 3.468 | 0.652 / 0.762 | 28.23 / 24.57 | 0.797 / 0.661 | 12.29 / 12.28 |
| ss_cold | 2.015 / 11.84 | 0.645 / 1.061 | 31.18 / 19.51 | 0.907 / 0.919 | 11.10 / 11.10 |
| ss_hot | 1.456 / 17.79 | 1.617 / 1.415 | 19.84 / 4.640 | 1.295 / 1.361 | 17.30 / 17.32 |
| ff_cold | 1.291 / 1.871 | 0.457 / 0.424 | 31.93 / 32.24 | 0.540 / 0.500 | 7.77 / 7.77 |
| ff_hot | 1.692 / 3.921 | 1.110 / 0.660 | 23.73 / 20.47 | 0.791 / 0.680 | 12.40 / 12.39 |

bp_lead_ns is unchanged (3.68 to 11.88 ns). With a third of the boost's conductance, the VRST line of a
lit column has not recovered from the reset's charge when RST1 opens, most at the slow corners. The
boost's charge a slot is bound by the slice's shortest slot, so the column's reset must come from the
column's own rework of VRST (open item vrst-boost). `make column` at 8 clusters (tt, commit 2ea90d3, TINT 2,
where the boost now spans 4 of the slot's 40 half cycles instead of 36) gave gain_spread_pct 1.7232,
gain_mean_uv_per_ke 86.739, dark_spread_mv 0.4466, swing_min_v 0.9052 and bp_lead_ns 7.43, against 1.7063,
86.67, 0.446, 0.9045 and 7.43 at commit 5c67e31.
