# Clustershare

Clustershare is a column readout slice for a SKY130 imager on a hybridized photodiode array. A 2x2 pixel
cluster time-shares one integration node through four direct-injection (DI) inputs, so that each pixel
holds at least 4.0 Me- in the high range; a native source follower per pixel puts the shared node onto two
sample capacitors that work in integrate-while-read mode; a column charge-transfer stage of gain -1 reads
each sample into 10 pF and settles to 0.1% within 0.25 us; a bias block carries currents to the other
blocks and drops them to 1/100 on its standby pin SP; a SystemVerilog sequencer runs the frame from a
2 MHz clock. Two charge-capacity ranges are selected by the RANGE pin. Supply 1.62 to 1.98 V, -40 to
85 C, nothing trimmed.

Every block is transistors, hand-written SPICE on the kit's nfet_01v8, pfet_01v8, nfet_03v3_nvt and
cap_mim_m3_1. The cluster core is drawn (`layout/cluster.py`), passes DRC and LVS, and the slice is signed
off on its C-only extraction, with the column lines that 128 drawn clusters make. A Python model
(`model/`) predicts the output, its error budget and its noise from parameters fitted to block runs, and
the sequencer is taken through the stock OpenROAD flow on sky130hd (`flow/`). The datasheet
(`doc/datasheet.md`, written by `make datasheet` from the sign-off run) gives pins, conditions, timing,
every result and the main curves. What is still open stands in `signoff/pending`.

## Block diagram

```
 DETn --[MDIn]--+--[SWITCHn]--> INT <--[RST1, PMOS]-- VRST line       (n = 1..4, one DI device a pixel)
 (1G||500f)     '--[SWITCHn_b]--> VDUMP line          INT --[Cint1]-- VSS
        VDI line --> all four MDI gates               INT --[RST2]--[Cint2]-- VSS   (RST2 on = high range)
                                                      INT --> gates of SF1..SF4 (native followers), INT clamp
 VDD --[SELn, PMOS]-- drain SFn, source --> SBUS --[ISF load]-- VSS
 SBUS --[VSH1]--> T1 ==Csh1== B1 --[BP1]-- VRST   SBUS --[VSH2]--> T2 ==Csh2== B2 --[BP2]-- VRST
 read k:  Tk --[XFERk]-- VREF line   Bk --[XFERk]-- CBUS line --> OTA(-);  VCM --> OTA(+)
          OTA out = OUT (10 pF);  Cf between CBUS and OUT;  CR shorts Cf
 IREF (10 uA) --> bias (SP: full or 1/100) --> IOTA, IREFS (column stage), ISF (cluster)
 column stage: the OTA, the levels VDI, VCM, VREF (refs) and the drivers of VRST, VDUMP, from IREFS
 CLK 2 MHz --> rtl/sequencer.sv --> RST1 RST2 SWITCH1..4 VSH1 VSH2 SW CR CT FVAL BOOST SEL[N-1:0]
 column foot: column_logic --> every control line of the column (met2 tracks, 128 clusters)
```

| Block | File | What it is |
|---|---|---|
| cluster | `netlists/cluster.sp` | one cluster as its column drives it (parent): column_logic at the foot, the control tracks up the column (`netlists/column_tracks.sp`) and the drawn core at the far end |
| cluster_core | `netlists/cluster_core.sp` | drawn: 4 DI devices, pixel and dump switches, reset, range switch, Cint1, Cint2, clamp, 4 selected native followers, ISF load, Csh1, Csh2 with track, bottom-plate and transfer switches, and the transfer decode Xk = CT and SEL and (SW or SWB) |
| column_logic | `netlists/column_logic.sp` | schematic, at the column's foot: one driver a control line (the PMOS gates' complements included) and the delay that opens BPk before VSk, for 128 clusters |
| ota | `netlists/ota.sp` | folded cascode, NMOS input pair, biased from IOTA |
| refs | `netlists/refs.sp` | the reference levels from IREFS: VDI, VCM, VREF and TOPRF (the reset level); the start-up bypass of their filters and READY |
| column_drivers | `netlists/column_drivers.sp` | VRST (push-pull, boosted while BOOST is high) and VDUMP (regulated) for a column of clusters, from TOPRF |
| column | `netlists/column.sp` | ota, refs, column_drivers, Cf and the CR switch (column_feedback) (parent) |
| bias | `netlists/bias.sp` | master mirror 100:99:1 switched by SP, branch mirrors IOTA, IREFS, ISF |
| slice | `netlists/slice.sp` | cluster + column + bias (parent) |
| sequencer | `rtl/sequencer.sv` | the frame of four pixel slots, N reads a slot with one SEL line a cluster; RANGE, SP and READY synchronised; RANGE and TINT latched a frame; wake hold; FVAL; BOOST |

The sample capacitors' bottom plates track on the VRST line, not on VCM as first planned: the tracking
current of a bright pixel pulled VCM, the OTA's + input, during the read of the pixel before it
(`doc/design-notes.md`). VRST and VCM come from one level core, so the difference is a fixed offset.

## Timing

2 MHz clock, half cycles of 250 ns. The sequencer's parameter N is the number of clusters that share the
column stage and are read in each slot (1 in the slice, 128 in a column); every cluster runs the same
pixel phase, and SEL[r] selects cluster r for its read. A slot, in which pixel q integrates for 2 TINT
half cycles, runs h = 0 .. L-1:

| h | What happens |
|---|---|
| 0 | the previous pixel is sampled: its bottom-plate switch, then VSHk, opens at the start of h = 0; it stays on INT |
| 1 .. hj-2 | RST1 closed (INT reset), every pixel on the dump line; RST2 closed too in the low range |
| hj-1 | RST1 and RST2 (low range) open, no pixel on INT: INT holds its reset level |
| hj .. L-1 | pixel q on INT and its sample capacitor tracking, exactly 2 TINT half cycles |
| 1, 2 and hj-1, hj | BOOST high: the column drivers' boost, one run h = 1 .. 4 when no read comes before the join |
| reads | read r of the samples taken at h = 0: CR, a gap, CT and a hold in which OUT is taken, with SEL[r] high through all four; from h = 3 + 4r while it comes before the join, from h = 5 + 4r after it |

The reads never take the free half cycle or the join: j = max(0, N - floor((2 TINT - 1) / 4)) of them come
before the join, in the reset, and the rest after it, during the integration. The join falls at
hj = 4 + 4j and the slot lasts L = hj + 2 TINT half cycles, which is the longer of the reads and the
integration, rounded up to the four half cycles of a read.

| N | TINT | j | hj | L (half cycles) | Frame | Reads |
|---|---|---|---|---|---|---|
| 1 | 3 to 255 | 0 | 4 | 4 + 2 TINT | 2 TINT + 4 us | CR 5, CT 7, hold 8 |
| 1 | 2 | 1 | 8 | 12 | 12 us | CR 3, CT 5, hold 6 |
| 4 | 8 | 1 | 8 | 24 | 24 us | read 0 at 3 to 6, reads 1 to 3 at 9 to 20 |
| 4 | 9 | 0 | 4 | 22 | 22 us | h = 5 to 20 |
| 128 | 2 | 128 | 516 | 520 | 520 us | h = 3 to 514 |
| 128 | 255 | 1 | 8 | 518 | 518 us | read 0 at 3 to 6, the rest at 9 to 516 |

A pixel's effective integration runs from its join to its sample, 2 TINT half cycles (TINT x 500 ns) at
the sequencer's outputs; at the far cluster of a column both edges come a few ns later through the
control tracks. `readout` measures it from the sequencer's edges (t0 to ts in `benches/post.py`).

The pixel joins INT only after RST1 has opened, so that its photocurrent never flows through RST1 into the
VRST line (in a column that would be N times the current on one line). The boost is on where VRST takes
charge: the reset's first two half cycles, where INT returns to the reset level, and the free half cycle
and the join, where every sample capacitor of the column starts to track with its bottom plate on VRST.
It is off through every read, so it ends on a CR or after the slot's last read, and it costs four half
cycles a slot whatever N and TINT are. The slice therefore draws most in its shortest slot, TINT 3
(10 half cycles). The followers are unpowered from the sample to the join (their drain
selects follow the pixel switches), so SBUS collapses and comes back with the join, and its step reaches
the floating INT through the four followers' gates: INT starts each integration about 45 mV above VRST
(tt), a pedestal that is the same for every pixel and signal and that the model carries.

- RANGE and TINT are latched together at the start of each frame (when RST1 closes after pixel 4's sample)
  and hold for its four pixels; TINT must be stable for one clock around that moment. TINT below 2 acts as 2.
- FVAL is defined on the output: it rises at the end of the transfer of read 0 of pixel 1 of the first good
  frame and stays high while OUT carries good frames in the order cluster 0 .. N-1 of pixel 1, then of
  pixel 2, 3 and 4. Each value is taken in its read's hold. A frame's range applies to its outputs, which
  lag its integration by one slot: the previous frame's pixel 4 is read in the first slot of the next frame.
- SP = 0 (standby) holds every pixel in reset and dump at 1/100 of the bias current. Standby also re-arms
  the reference lines' start-up: their filters are bypassed through standby and for 43 to 98 us after SP
  rises, and READY stays low meanwhile. The sequencer holds while SP or READY is low (or RST_N), then for
  40 more clocks (20 us), restarts at pixel 1 and raises FVAL with the first good output. Through those 40
  clocks no pixel is on INT and every SEL is low, and RST1 and BOOST already keep the slot's rhythm,
  phased so that the first frame's reset is the next in it: the column drivers' boost then meets the first
  frame's reset with the history it has before every other.
- After a supply ramp of 40 us READY rises 35 to 87 us after the supply is up (the `powerup` bench,
  sign-off run of a33c148); the sequencer holds until then in the same way. The start-up is timed from
  the bias current, not from the supply, so a slower supply needs SP held low until VDD is within 1.62 to
  1.98 V; READY then rises 43 to 98 us after SP rises, as after standby. A 1 ms ramp with SP high fails:
  READY rises before the supply is up, and every frame reads far off until a standby cycle. The clock may
  be stopped during standby and until READY rises (the `powerup` bench, which also runs 1 ms of standby
  and the wake, stops it).
- The slot's half-cycle count is 11 bits wide and a slot is at most 4N + 8 half cycles, so N is 1 to 509;
  any other N stops elaboration with a message. A later CDS mode, whose slot is the reads plus the
  integration (about 1030 half cycles at N = 128 and TINT = 255), fits the same count.

## A column of clusters

An imager tiles the slice: a column of 128 clusters (256 pixel rows, 5.39 mm) shares one column stage, one
set of reference lines and one set of control lines, and the clusters of a row share a select line. The
cell takes its column lines by abutment, and SEL crosses it from edge to edge, so that the clusters of a
row (neighbouring columns) join it side by side. Inside the cell the transfer is decoded:
X1 = CT and SEL and SWB reads Csh1, X2 = CT and SEL and SW reads Csh2, so an unselected cluster leaves CBUS
and the VREF line alone whatever CT does.

At the column's foot, `column_logic` takes the sequencer's outputs and drives every control line of the
column through its met2 track (2.38 kOhm at tt, 1.45 to 3.55 kOhm over the corners) and the load of 128
clusters, which the extracted cell gives as 10 to 21 fF a cluster a line. The pair of a transmission
gate leaves through drivers of one size, one inverter apart, and BPk opens a delay before VSk, so that
the sample (BPk's opening) leads the track switch's opening at every cluster. The sequencer's SEL lines
reach the rows from a row driver; its BOOST line and CR stay at the foot.

To read a column, build the sequencer with N = 128, wire SEL[r] to row r's select line, and take OUT in
each read's hold: the outputs come in the order row 0 .. 127 of pixel 1, then of pixel 2, 3 and 4, under
FVAL. The slot then lasts 518 to 520 half cycles whatever TINT is, and a frame about 0.52 ms.

The `array` bench runs the column at N = 4: four read clusters, each with its own row select and
photocurrents, at the foot, a third, two thirds and the far end of the lines, and the other 124 as one
multiplied instance at the middle, first dark, then at 500 nA. `make column` reads every cluster of a
column in one frame, outside the sign-off: at 128 clusters that is estimated at about 14 hours on one core,
and `CLUSTERS=K` takes a shorter column (8, 16 and 32 clusters have been run: `doc/design-notes.md`).

## Layout

The cluster core is one cell of 107.36 x 42.10 um, drawn by `layout/cluster.py` (picture in
`doc/cluster_layout.png`). Cells are stacked in a column at their own height, unmirrored, so the column
pitch is 42.10 um. The four MIM capacitors sit in a 2 x 2 array, Cint1 and Cint2 on one diagonal and Csh1
and Csh2 on the other. The followers, injection devices and switches fill a strip to the left of the array,
with the followers and injection devices in A B C D D C B A rows between end dummies.

Every device on a held bottom plate (B1, B2) sits in a short column of its own in the gap between the two
cap columns: the bottom-plate switches to VRST and the PMOS transfer pair to CBUS, which share their CBUS
diffusion. The held plates' wires are then a few microns long. CBUS is a met4 line of its own in that gap,
right of the column's drain lanes, and T1, B1 and C2 cross under it on met1. Where a held plate's wire or
C2 crosses the gap's lanes, a VSS patch on met3 lies between them. C2 also has VSS on met1 on both sides
of its crossing and VSS met4 between CBUS and the two places where it rises to met4, because the
extraction couples parallel edges of one metal up to 8 um apart. The held top plates' trunks in the strip
run between quiet supply trunks.

Each capacitor's top plate is contacted by one row of via3 under a met4 strip 0.5 um wide across the
plate, at the height where its wire comes in, and gets no other met4. Magic's extraction counts met4 over
the bottom plate as capacitance between the plates although the capm screens it: with the plates
covered, each sample capacitor read 32 fF of such wiring in parallel, and with the strips 3.4 to 3.6 fF.

Every column line runs straight through the cell, so that stacked cells join it by abutment; x is that of
the line's centre in the cell. The control lines and VDI are met2 tracks 0.32 um wide (2.1 kOhm over 128
clusters at the kit's nominal sheet resistance). The transfer decode (two NAND3 gates and two inverters)
sits above and below column C, and its outputs X1, X1B, X2 and X2B end inside the cell, as the detector
inputs do. SEL is a met1 line across the whole cell at y = 0.40 um, and a met1 VSS rail at the cell's
head (y = 41.50 to 41.90 um) joins the ground of the clusters of a row in metal. `cluster_tile`, two
columns of two cores, holds both abutments to DRC and LVS in `signoff/cluster.toml`. The cell is 1.36 um
wider than before the decode: at 106 um a right-hand neighbour's met3 trunks would have come within
0.14 um of this cell's far capacitor, where 1.34 um is needed.

| Line | x (um) | Line | x (um) | Line | x (um) |
|---|---|---|---|---|---|
| VDI | 0.62 | SWITCH4 | 32.92 | SW3B | 36.14 |
| VS2B | 15.62 | SWITCH3 | 33.38 | SW2B | 36.60 |
| VS2 | 16.08 | SWITCH2 | 33.84 | SW1B | 37.06 |
| VS1 | 16.54 | SWITCH1 | 34.30 | BP1 | 74.60 |
| VS1B | 17.00 | RST2B | 34.76 | BP1B | 75.06 |
| RST2 | 17.92 | RST1B | 35.22 | BP2 | 75.52 |
| ISF | 32.46 | SW4B | 35.68 | BP2B | 75.98 |
| SW | 37.52 | SWB | 37.98 | CT | 38.44 |

The supplies, the references and CBUS carry the column's currents or its signal over the whole column, so
they have met4 lines beside their met2 tracks (CBUS has met4 alone). Their resistance over 128 clusters
(5.39 mm) is taken at 27 C from the kit's sheet resistances (met2 0.125, met4 0.047 Ohm/sq), with the
layers of a line in parallel.

| Line | met4 width (um) | met4 x (um) | met2 tracks x (um) | Over 128 clusters |
|---|---|---|---|---|
| CBUS | 0.70 | 82.59 | none | 362 Ohm |
| VREF | 0.80 | 26.64 | 26.64 | 275 Ohm |
| VRST | 1.00 | 43.02 | 43.02 | 226 Ohm |
| VDUMP | 2.00 | 48.32 | 46.70 | 119 Ohm |
| VDD | 3.00 | 45.42 | 46.24 | 81 Ohm |
| VSS | 3.00 | 7.04 | 7.04, 76.44, 81.78 | 75 Ohm |

The benches carry CBUS and the VREF line as these distributed lines, of the kit's metal resistor, with the
read cluster at the far end (`benches/lines.inc`), and every control line as its met2 track from
column_logic (`netlists/column_tracks.sp`). With 384 pixels dumping 500 nA, the 192 uA are drawn all along
VDUMP, which then sags by about 192 uA x 119 Ohm / 2 = 11 mV at the column's far end. The `array` bench
runs 128 clusters on these lines (Results).

Each idle cluster loads the column lines with the capacitance that `cluster_ports` measures on the
extracted core (every switch open, 1 MHz), and the line itself adds 0.1 fF/um. For 128 clusters:

| Line | One idle cluster | 128-cluster line | Row in `signoff/cluster.toml` |
|---|---|---|---|
| CBUS | 7.57 to 7.85 fF | 1.50 to 1.54 pF | at most 8.35 fF, so that the line stays within the benches' 1.6 pF |
| VREF | 99.8 to 105.7 fF | 13.2 to 14.0 pF | at most 109.9 fF, so that the line stays within the benches' 14.5 pF |

Most of VREF's load is the gate-to-body capacitance of the track and top-side transfer PMOS, whose wells
are on VREF: the same bench on the schematic gives 69 fF at tt, against 103.8 fF extracted.

## Results

<!-- RESULTS-BEGIN -->
Made by `python3 doc/results.py` from the run `make test` that ended 2026-12-22 20:44 UTC on commit a33c148. In the slice's table signoff writes "on the schematic" because bias, refs, ota, column_drivers and column_logic are schematic; the cluster core in every one of its rows is the C-only extraction of the drawn cell.

The drawn cluster core alone (`signoff run signoff/cluster.toml`), extracted:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range integration capacitance at INT from a known injection current, extracted core alone (architecture budget) | at least 1.33 | 1.4664 | pF | ss_cold | 1.4664 | 1.8518 | met |
| Capacitance of one idle cluster on CBUS at 1 MHz, extracted core alone: (1600 - 128 x 42.10 x 0.1) / 127 | at most 8.35 | 7.888 | fF | ss_hot | 7.6076 | 7.888 | met |
| Capacitance of one idle cluster on the VREF line at 1 MHz, extracted core alone: (14500 - 128 x 42.10 x 0.1) / 127 | at most 109.9 | 106.4 | fF | ff_cold | 100.44 | 106.4 | met |

The slice (`signoff run signoff/clustershare.toml`): the cluster core from its C-only extraction, every other block from its schematic:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge capacity, high range (extracted, worst corner) | at least 4 | 7.9224 | Me- | ff_cold | 7.9224 | 9.5889 | met on the schematic |
| Low-range conversion gain over high-range (extracted) | at least 1.8, at most 2.2 | 1.944 |  | ss_cold | 1.944 | 1.9622 | met on the schematic |
| Column settling of a 0.5 V output step to 0.1% into 10 pF | at most 250 | 189.19 | ns | ss_hot | 131.31 | 189.19 | met on the schematic |
| Column stage phase margin in its charge-transfer loop, 10 pF load | at least 60 | 89.023 | deg | ff_cold | 89.023 | 89.828 | met on the schematic |
| Column stage phase margin while CR shorts Cf (reset, unity feedback), 10 pF load | at least 60 | 66.626 | deg | ss_cold | 66.626 | 76.009 | met on the schematic |
| Injection efficiency at 1 nA, detector 1 GOhm \|\| 500 fF (worst corner) | at least 90 | 96.599 | % | ss_hot | 96.599 | 99.158 | met on the schematic |
| Nonlinearity from 10% to 90% of swing, % of full scale, each range (extracted) | at most 0.5 | 0.23914 | % | ss_cold range=0 | 0.031307 | 0.23914 | met on the schematic |
| Pixel-to-pixel output offset sigma within the cluster, uncorrected | at most 5 | 3.8422 | mV | tt, sigma of 30 samples | 3.8422 | 3.8422 | met on the schematic |
| Slice power from VDD while reading the four pixels (typical) | at most 1 | 0.9337 | mW | tt | 0.9337 | 0.9337 | met on the schematic |
| Python model against transistors: column output after 6 us at 50 nA, high range, % of full swing | at most 1 | 0.24594 | % | tt | 0.24594 | 0.24594 | met on the schematic |
| Read noise, output-referred: .noise plus kT/C on the integration and sample capacitors | at most 300 | 293.46 | uV | ss_hot | 275.42 | 293.46 | met on the schematic (stretch) |
| Column settling within 0.2 us | at most 200 | 189.19 | ns | ss_hot | 131.31 | 189.19 | met on the schematic (stretch) |
| The whole slice reads 50 nA on each pixel in turn under its sequencer: high-range capacity at tt | at least 4 | 8.7463 | Me- | tt | 8.7463 | 8.7463 | met on the schematic |
| First frame under FVAL after the supply rises from 0 V against steady state, % of full swing | at most 0.1 | 0.012346 | % | ff_cold | 0.0030239 | 0.012346 | met on the schematic |
| Sequencer testbench: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer reset test: clock edges after reset at which an output is x or z | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer after the stock OpenROAD flow on sky130hd: worst setup slack, slow and fast corners, 5% derate | at least 0 | 22.569 | ns | tt | 22.569 | 22.569 | met |
| Sequencer after the stock OpenROAD flow on sky130hd: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.17 | ns | tt | 0.17 | 0.17 | met |
| Sequencer after the stock OpenROAD flow on sky130hd: detailed-route DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| A dim or dark pixel after a saturated one against the same after a dark one, % of full swing | at most 0.1 | 0.02785 | % | ss_cold | 0.022799 | 0.02785 | met on the schematic |
| First frame under FVAL after standby against steady state, % of full swing | at most 0.1 | 0.01589 | % | ss_cold | 0.0026485 | 0.01589 | met on the schematic |
| Slice VDD current in standby over full current | at least 0.008, at most 0.012 | 0.011435 |  | ff_hot | 0.010535 | 0.011435 | met on the schematic |
| VREF line 250 ns after a transfer starts, from its final value: half of the 0.1% band of a 0.5 V step | at most 250 | 28 | uV | ss_hot | 0 | 28 | met on the schematic |
| Held samples against the tracked sample at the sample instant, spread over 8 samples, % of full swing (R2) | at most 0.1 | 0.078383 | % | ff_cold | 0.065228 | 0.078383 | met on the schematic |
| Slice power over a frame at the shortest slots (TINT 2 and 3), the larger, tt | at most 1 | 0.98563 | mW | tt | 0.98563 | 0.98563 | met on the schematic |
| Python model's own high-range charge capacity, from its fitted parameters | at least 4 | 8.7965 | Me- | tt | 8.7965 | 8.7965 | met on the schematic |
| Python model's own low-range over high-range conversion gain, from its fitted parameters | at least 1.8, at most 2.2 | 1.9662 |  | tt | 1.9662 | 1.9662 | met on the schematic |
| Column of 128 clusters read four to a slot, the other 124 at 500 nA against dark: a read cluster's INT at the end of reset | at most 0.2 | 17.793 | mV | ss_hot | 1.8707 | 17.793 | missed on the schematic |
| Column of 128 clusters read four to a slot, the other 124 at 500 nA against dark: VDUMP at the far cluster | at most 20 | 17.315 | mV | ss_hot | 7.7718 | 17.315 | met on the schematic |
| Column of 128 clusters read four to a slot: a read cluster's dark pixel with the other 124 at 500 nA against dark, % of full swing | at most 0.1 | 1.4146 | % | ss_hot | 0.42415 | 1.4146 | missed on the schematic |
| Column of 128 clusters read four to a slot: spread of the conversion gains of the clusters at the foot, a third, two thirds and the far end | at most 0.5 | 32.241 | % | ff_cold | 4.6402 | 32.241 | missed on the schematic |
| Column of 128 clusters: lead of BPk's opening over VSk's at the far cluster, every sample | at least 1 | 3.6835 | ns | ff_cold | 3.6835 | 11.879 | met on the schematic |
<!-- RESULTS-END -->

## Use

    make sim RANGE=high CORNER=tt    # 50 nA on each pixel in turn: swing, capacity, settling, power
    make sweep RANGE=low             # integration-time sweep: nonlinearity (CORNER=tt unless given)
    make layout                      # the drawn cluster core: build/layout/cluster_core.gds
    make model CURRENT=10p:50n       # the Python model over a current range, fitted at tt
    make flow                        # the sequencer through OpenROAD on sky130hd: slack and violations
    make test                        # the whole sign-off, then the list of what is still open
    make datasheet                   # doc/datasheet.md from the last sign-off run (runs make test if stale)
    make crossings                   # each block's shortest bench at the crossing corners (not a sign-off)
    make column                      # a frame of a 128-cluster column, every cluster read (~14 h; CLUSTERS=K)

`make test` is the project's test command. It runs the tests of the benches' measurement code
(`make posttest`) and of the model's fits (`make modeltest`), draws the cluster (`make layout`), runs
`signoff run signoff/cluster.toml` (the drawn core alone: DRC and LVS of the core and of two cores
stacked, a C-only extraction, the `cluster_cap` and `cluster_ports` benches) and `signoff run
signoff/clustershare.toml` (the slice on that extraction, the model, the sequencer's tests and its flow),
and prints `signoff/pending`. `signoff` is a tool this project needs: it is on the chip machine's PATH
with ngspice 45, Icarus Verilog, KLayout, Magic, Netgen and the OpenROAD flow. Its last line is the
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in
`signoff/pending`.

`make seqtest` runs the sequencer's testbench and its reset test. `make model` runs the model's command
bench at tt (about 2 minutes) and prints its table; `REUSE=1` prints it again from the parameters of that
run. `make flow` takes about 3 minutes on 4 threads and needs FLOW_HOME (the OpenROAD flow scripts) and
PDK_ROOT. The Python packages (numpy 2 or newer, scipy, matplotlib) are installed by `make pydeps` when
missing.

The benches are plain ngspice decks in `benches/`. The system benches run the slice with the sequencer in
ngspice's d_cosim (Icarus Verilog, `make vvp` builds it), each control line through a driver's resistance
and its line's capacitance (`benches/drivers.inc`), and `benches/post.py` computes their figures from the
waveforms of the same run. The crossing corners (slow and cold at 1.98 V, fast and hot at 1.62 V, and the
capacitors' corner against the transistors') are in `sweeps/`. Design notes: `doc/design-notes.md`;
review findings and their tests: `doc/design_review.rst`.
