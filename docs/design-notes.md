# Design notes

Each design failure met while building Clustershare, with its cause and its fix (or what is still open).
Runs are named by their bench and corner (`signoff sim signoff/clustershare.toml BENCH --corner C`) or by
the helper's development deck that showed them.

## First cut (issue 2)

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

**Bias: wake stalled at ss_cold** (bias and refs helper's `bias_wake` run). Switching the 99-unit master
device by its gate left a 1/100-current node to recharge; fix: an NMOS switch in its drain.

**Column reset slow at ss_cold** (OTA helper's `ota_settling` run): the CR switch at 4/8 um against ~1.7 pF
on CBUS reset in 208 ns; 16/32 um resets in 160 ns for a fixed 3 mV dark offset, the same for every pixel.

**VCM outside 1.06 to 1.12 V at the cold corners** (bias and refs helper's `refs_levels` runs): 1.1217 V at
ss_cold and 1.1361 V at ff_cold. Cause: the resistor-free level core (two stacked diodes less a native
follower) drifts about -0.5 mV/K and 53 mV/V; three bounded searches of core topologies reached +-33 to
+-39 mV around 1.09 V (recorded in the helper's notes). Effect: the loop bench's gain at the dark level
stays >= 77.7 dB at every corner, so no row is lost; the budget is missed and open.

**Transmission gates dead at ss_cold** (cluster helper's `cluster_inject` and `cluster_swing` runs): around
0.8 to 0.95 V at 1.62 V and -40 C neither device of a gate conducts (R14), so the track switch lagged
11.7 mV behind the follower and RST2 bent the high range. Putting the PMOS wells of the pixel and RST2
gates on VRST and the track gate's on VREF (no body effect) cut the lag to 2 mV; still open (second round).

**Crosstalk after a saturated pixel: 0.42% of full swing** (`overload`, tt). The pixel read after a
saturated one reads 3.4 mV toward dark, dim or dark alike; with the first pixel dark the pair agrees to
0.01 mV. Open (second round of the cluster).
