# Review table

Each finding of the plan's design review (R1 to R14), and of the second review of the plan (issue 4,
cases 1 to 4), with the bench, run or test that covers it and its result. "tt" results are from the runs
named; results at the other corners are in the sign-off run's table (README) and `signoff/pending`.

| Finding | Covered by | Result so far |
|---|---|---|
| R1 dump to VDD steps the detector | `injection`: efficiency at 1 nA time-shared with slot switching, dump to the separately driven VDUMP line, dark subtracted | RESULT_R1 |
| R2 sample and reset on one edge | sequencer: sample, reset half a cycle later, next pixel half a cycle after (`sequencer` bench, checks R2); `readout` sample_error_pct (held sample against the tracked one at the sample instant, across Csh) | RESULT_R2 |
| R3 CR/CT overlap | sequencer makes CR, gap, CT (`sequencer` bench checks the half-cycle gap); `ranges` and `linearity` show the gain | RESULT_R3 |
| R4 loop gain too low for 0.1% | `settling` settle_ns to the final value and static_error_pct to the ideal step; `loop` gain_db at both ends of the output range | RESULT_R4 |
| R5 VRST both reset supply and read reference | VRST and VREF separate drivers in refs (VREF from an unloaded copy of the reset level); `overload` dark after bright against dark after dark | RESULT_R5 |
| R6 capacity mixed two nodes | `readout` counts capacity in charge through the chain and prints c_high_pf, int_swing_v and swing_v beside it | RESULT_R6 |
| R7 saturated pixel drains its neighbour | clamp on INT; next pixel joins only after reset (sequencer); `overload` 500 nA then 1 nA | RESULT_R7 |
| R8 RANGE acting mid-integration | two-flop synchroniser, latched a frame (`sequencer` bench changes RANGE mid-frame and at a clock edge: RST2 changes only between frames) | RESULT_R8 |
| R9 leaving standby corrupts a frame | SP synchronised, wake hold, restart at pixel 1, FVAL (`sequencer` bench); `standby` wake_error_pct and standby_ratio | RESULT_R9 |
| R10 OTA current split | OTA 240 uA tail, 60 uA folded branches; `settling` at ss_hot, `readout` power_mw at tt | RESULT_R10 |
| R11 VCM window and PMOS headroom | `loop` gain_dark_db at ss_cold; `readout` swing_v | RESULT_R11 |
| R12 column bus capacitance | 1.3 pF on CBUS and on the VREF line in every bench; derived from the drawn cluster later | RESULT_R12 |
| R13 noise frozen at CR release | `noise` bench | RESULT_R13 |
| R14 NMOS switches dead at ss_cold | transmission gates for every switch above ~0.6 V; `ranges` and `settling` at ss_cold | RESULT_R14 |
| Issue 4.1 settling leaves out VREF | `settling` closes the cluster's real XFER gates onto the VREF that refs makes, with its 1.3 pF line, CT held 1.5 us; vref_err_uv 250 ns after CT (budget 250 uV, half the 0.1% band; project row) | RESULT_I1 |
| Issue 4.2 TINT not latched | sequencer latches TINT with RANGE at the frame start; `sequencer` bench writes TINT mid-frame and at a clock edge: all four pixels of a frame integrate alike | RESULT_I2 |
| Issue 4.3 FVAL not tied to the output | FVAL defined on the output (README, rtl/sequencer.sv); `sequencer` bench: FVAL rises at the end of pixel 1's transfer of the first frame after wake; the system benches number their reads from FVAL | RESULT_I3 |
| Issue 4.4 TINT >= N too short | rule replaced by TINT >= 1.5 N (N at most 170) in the README and the sequencer's header | RESULT_I4 |
