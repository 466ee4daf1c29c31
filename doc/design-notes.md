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

## Start-up, long standby and the column

**The sequencer ran before the reference lines had started** (design review R16). refs now gives READY, its
start-up node STUP through two inverters, so READY rises after the bypass switches have opened; it goes
up through column and slice to the sequencer's READY input. The `powerup` bench raises VDD and IREF from
0 V over 40 us, releases RST_N from its own power-on reset (an RC on VDD and a comparator at 90%), and
drives the sequencer's outputs at a level that follows the rising supply, so no bridge lifts a gate above
VDD. READY comes 35 to 87 us after the supply is up, and the first frame under FVAL is within 0.04% of
full swing of the last frame of the run at every corner (table below).

**A long standby left the filtered lines to droop** (R17). Standby (SP low) now discharges the start-up
ramp through one NMOS, so the bypass switches close through standby and stay closed for the ~70 us that
the ramp takes after the wake, and READY holds the sequencer meanwhile. The lines follow their sources
down and back up, and no filter is left to its pseudo-diode's off current. The `standby` bench holds SP
low for 1001 us with the clock stopped, and measures the first frame after the wake against the last
frame before standby.

**The frames before standby were a wrong reference** (`standby`, tt, first run with 1 ms: wake_error_pct
0.356%). The bench started from the operating point, where the sequencer's bridges leave the control lines
at VDD/2; their first edges pumped VDI 3.7 mV above its source, and the pseudo-diode kept it there. The
re-armed bypass then put VDI back on its source, so the saturated pixel, whose clamp follows VDI, came back
2.9 mV away from a level that only the bench had made. Fix: the bench starts in standby and raises SP at
1 us, so both frames follow a start of the lines. wake_error_pct 0.062% at tt.

**The bypass leaves each filtered node a few tenths of a millivolt off its source.** After the switches
open, VCM, V0F and TOPRF sit 0.1 to 0.34 mV below their sources and VDI 0.25 mV above (refs alone, tt),
and the pseudo-diodes take seconds to remove that. It moves every output by about 0.03% of full swing
over the first hundreds of microseconds (visible as a drift of ~0.03 mV a frame in `powerup`), inside
both rows' 0.1%.

**A 1 ms standby with a running clock took over 10 minutes** (`standby`, tt: 10 min 39 s). ngspice kept a
breakpoint at every clock edge even after the clock was stopped by making both its levels 0. Fix: the
clock's delay is moved to 1 s while it is stopped, and the maximum step is 250 ns (the clock's and the
sequencer's edges set the steps while it runs). Against the old 20 ns steps the frames before standby
moved by at most 0.1 mV.

**A multiplied cluster was one cluster.** ngspice applies an instance's m only to the devices directly
inside the subcircuit it calls; the kit's devices are subcircuits too, so `xarr ... cluster m=127` gave
the devices once (a test deck with a kit transistor inside a subcircuit drew the same current with m=4
as without). The `array` bench is
a command bench: `benches/array.py` copies the run's cluster_core (extracted) and cluster_logic with every
device's m and every capacitor multiplied by 127, and runs `benches/array.sp` with those copies.

**The column's lines are driven for one cluster** (R18, `array`). The column of 128 clusters misses both
rows by far at tt: INT ends its reset 194.5 mV off its dark level at 500 nA and 31.4 mV at 50 nA, and
VDUMP at the far cluster falls 398 mV at 500 nA. Even in the dark frames INT's reset level moves by tens
of millivolts, because all 128 clusters also track their sample capacitors' bottom plates on VRST and the
follower sinks only its 12 uA bias. Smaller columns on the same drivers, at tt:

| N | reset_error_mv (500 nA / 50 nA) | dump_sag_mv (500 nA / 50 nA) |
|---|---|---|
| 128 | 194.5 / 31.4 | 398.0 / 154.3 |
| 16 | 149.4 / 5.30 | 151.4 / 55.7 |
| 4 | 4.80 / 0.75 | 75.4 / 23.5 |
| 2 | 4.43 / 0.45 | 48.0 / 13.2 |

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
