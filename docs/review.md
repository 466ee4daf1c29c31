# Review table

Each finding of the plan's design review (R1 to R14), and of the second review of the plan (issue 4,
cases 1 to 4, all four of which held for the plan), with the bench, run or test that covers it and its
result. Results are from the `make test` run named in the README's results table (schematic netlists,
all five corners unless a row names one), and the sequencer testbench in the same run.

| Finding | Covered by | Result so far |
|---|---|---|
| R1 dump to VDD steps the detector | `injection`: efficiency at 1 nA time-shared with slot switching, dump to the separately driven VDUMP line, dark subtracted | met: efficiency 96.0 to 97.3% over the five corners, det_v 0.286 to 0.345 V (`make test` run, `injection`) |
| R2 sample and reset on one edge | sequencer: sample, reset half a cycle later, next pixel half a cycle after (`sequencer` bench, checks R2); `readout` sample_error_pct (held sample against the tracked one at the sample instant, across Csh) | met: `sequencer` bench 0 failures; sample_error_pct 0.002 to 0.039% over the corners (row <= 0.1%) |
| R3 CR/CT overlap | sequencer makes CR, gap, CT (`sequencer` bench checks the half-cycle gap); `ranges` and `linearity` show the gain | met: `sequencer` bench 0 failures; conversion-gain ratio 1.988 to 2.015, nonlinearity <= 0.153% |
| R4 loop gain too low for 0.1% | `settling` settle_ns to the final value and static_error_pct to the ideal step; `loop` gain_db at both ends of the output range | met: settle_ns 126 to 151 over the corners, static_error_pct -0.31 to -0.75% (printed, for the model); loop gain_db 77.6 to 80.3 dB at both ends |
| R5 VRST both reset supply and read reference | VRST and VREF separate drivers in refs (VREF from an unloaded copy of the reset level); `overload` dark after bright against dark after dark | met at tt: crosstalk_pct 0.005% (dark after saturated against dark after dark, 0.0047%); first cut 0.42%, cause and fix in docs/design-notes.md |
| R6 capacity mixed two nodes | `readout` counts capacity in charge through the chain and prints c_high_pf, int_swing_v and swing_v beside it | met: capacity 7.07 to 8.09 Me- with c_high_pf 1.39 to 1.78, int_swing_v 0.76 to 0.88 V and swing_v 0.66 to 0.78 V beside it |
| R7 saturated pixel drains its neighbour | clamp on INT; next pixel joins only after reset (sequencer); `overload` 500 nA then 1 nA | met at tt: crosstalk_pct of a 1 nA pixel after a 500 nA one 0.005% |
| R8 RANGE acting mid-integration | two-flop synchroniser, latched a frame (`sequencer` bench changes RANGE mid-frame and at a clock edge: RST2 changes only between frames) | met: `sequencer` bench 0 failures (RANGE changed mid-frame and at a clock edge) |
| R9 leaving standby corrupts a frame | SP synchronised, wake hold, restart at pixel 1, FVAL (`sequencer` bench); `standby` wake_error_pct and standby_ratio | met at tt: wake_error_pct 0.016%, standby_ratio 0.0114; `sequencer` bench 0 failures |
| R10 OTA current split | OTA 240 uA tail, 60 uA folded branches; `settling` at ss_hot, `readout` power_mw at tt | met: settling at ss_hot 151 ns; power 0.776 mW at tt |
| R11 VCM window and PMOS headroom | `loop` gain_dark_db at ss_cold; `readout` swing_v | gain at the dark level >= 77.6 dB at every corner (80.3 dB at ss_cold); swing_v >= 0.66 V; the VCM window itself is missed at the cold corners (pending: vcm-window) |
| R12 column bus capacitance | 1.3 pF on CBUS and on the VREF line in every bench; derived from the drawn cluster later | 1.3 pF in every bench; the derived value waits for the drawn cluster (pending: cluster-layout) |
| R13 noise frozen at CR release | `noise` bench | met (stretch): read noise 242 to 271 uV rms over the corners, the CR-release term 159 to 164 uV of it; first cut 599 to 636 uV, cause and fix in docs/design-notes.md |
| R14 NMOS switches dead at ss_cold | transmission gates for every switch above ~0.6 V; `ranges` and `settling` at ss_cold | met: ranges and settling at ss_cold (cg_ratio 1.988, 132 ns); the gates' dead zone at ss_cold and its fix in docs/design-notes.md |
| Issue 4.1 settling leaves out VREF | `settling` closes the cluster's real XFER gates onto the VREF that refs makes, with its 1.3 pF line, CT held 1.5 us; vref_err_uv 250 ns after CT (budget 250 uV, half the 0.1% band; project row) | fixed: the judged settling bench now uses the real XFER gates and VREF; vref_err_uv 0 to 5 uV (row <= 250 uV) |
| Issue 4.2 TINT not latched | sequencer latches TINT with RANGE at the frame start; `sequencer` bench writes TINT mid-frame and at a clock edge: all four pixels of a frame integrate alike | fixed: `sequencer` bench 0 failures |
| Issue 4.3 FVAL not tied to the output | FVAL defined on the output (README, rtl/sequencer.sv); `sequencer` bench: FVAL rises at the end of pixel 1's transfer of the first frame after wake; the system benches number their reads from FVAL | fixed: `sequencer` bench 0 failures |
| Issue 4.4 TINT >= N too short | rule replaced by TINT >= 1.5 N (N at most 170) in the README and the sequencer's header | fixed in the documents; an array bench is not built (pending: array-read) |
