Design review
=============

This table keeps every finding raised against the Clustershare plan and its first cut. R1 to R14 come from
the review of the plan, R15 to R21 from the review of the revised plan and the first cut's netlists, C1 to
C4 from the review of the first cut's benches, V1 to V5 from the review of the drawn cluster and the
column stage's repairs (the changes to the plan that they made: the split cluster, the PMOS-only
bottom-side transfer switch, the flipped sample capacitors, the column lines and the VREF replica), and
S1 to S6 from the reset test, the model and the start-up, standby and array benches, A1 to A5 from the
review of the plan for a column of clusters, CDS and the drawn column stage, and A6 and A7 from the first
runs of that column. Each row gives the failing case, its severity, the fix (or why there is none) and the bench, run or test that covers it,
with its result.

Results are from the sign-off run of commit e9e7d2d (``make test``: ``signoff run signoff/cluster.toml``
and ``signoff run signoff/clustershare.toml``) unless the row names another. Rows R16 to R18, R20 and S1 to
S6 are from the run of commit e2d69f1, whose figures for the older rows differ from those below by under
10% (capacity 7.49 to 9.15 Me-, read noise 275.6 to 293.5 uV, offset sigma 4.62 mV), except the power
(V4). Rows A1 to A7 are from the sign-off run of commit d5f2d95 (a clean clone through ``.ci/run``); the
run of commit f9a1541 (the same, with the four-frame ``linearity`` bench and the flow on a sparser core)
gives the same array and sample figures to the printed digits. The
standby bench of those runs is now part of the ``powerup`` bench, which runs the power-up, 1 ms of
standby and the wake in one transient. Figures are on the extracted
cluster core and at all five corners unless a row names fewer. Severity is high where a binding row or the function is
lost, medium where a project row, a budget or a later use is at risk, and low where only a stretch row or
a document is.

.. list-table::
   :header-rows: 1
   :widths: 22 7 30 41

   * - Finding and failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1. Dumping unselected pixels to VDD steps the detector node at each slot start; at 1 nA the held-back
       charge costs 10 to 30% of efficiency.
     - high
     - Unselected pixels dump to VDUMP, a line driven at the reset level.
     - ``injection`` (1 nA, time-shared, slot switching, dark subtracted): met, efficiency 96.3 to 98.6% over the five corners (row >= 90%), the detector at 0.29 to 0.35 V.
   * - R2. The sample and the next reset share one clock edge; a 100 ps lead moves INT ~6 mV into the held
       sample.
     - high
     - Sample on one edge, reset and pixel change half a cycle later, next pixel half a cycle after that.
     - ``sequencer`` testbench (order checks) and ``readout`` sample_error_pct (row sample_error): met, testbench 0 failures in 776 checks; sample_error_pct 0.021 to 0.034% (row <= 0.1%); 0.064 to 0.073% with the column's logic at the foot (sign-off run of commit d5f2d95).
   * - R3. CR/CT non-overlap made in the column while the cluster decodes raw CT; 0.5 to 1 ns of overlap loses
       1 to 3% of the charge.
     - high
     - CR, a half-cycle gap, then CT, all from the sequencer.
     - ``sequencer`` testbench (the gap), ``ranges`` and ``linearity``; planted fault cr_overlaps_ct: met, testbench 0 failures; cg_ratio 1.935 to 1.974; nonlinearity at most 0.182%; the planted fault is caught.
   * - R4. Loop gain too low for a 0.1% sample (66 dB x beta 0.23), sagging at the ends of the range.
     - high
     - Settling judged against the final value, static error printed for the model; OTA gain >= 72 dB over
       the output range.
     - ``settling`` settle_ns and static_error_pct, ``loop`` gain_db at both ends: met, settle_ns 129.8 to 183.9 ns; static_error_pct -0.11 to +0.15%; gain_db 77.5 to 82.1 dB at the worse end.
   * - R5. VRST both reset supply and read reference: the read error follows the previous pixel's signal.
     - medium
     - VRST and VREF have separate drivers; VREF's replica takes an unloaded, filtered copy of the level.
     - ``overload`` (row crosstalk), dark after bright against dark after dark: met, crosstalk_pct 0.020 to 0.028% over the five corners (row <= 0.1%).
   * - R6. The capacity figure mixed INT's slope with the output swing.
     - medium
     - Capacity counted in charge through the whole chain, with C_high and both swings printed beside it.
     - ``readout`` capacity_me, c_high_pf, int_swing_v, swing_v: met, capacity 7.53 to 9.22 Me- with C_high 1.47 to 1.85 pF, INT swing 0.79 to 0.90 V and output swing 0.69 to 0.80 V beside it.
   * - R7. A saturated pixel drained its neighbour's detector through INT.
     - medium
     - The next pixel joins INT only after reset; a clamp holds INT above the detector bias.
     - ``overload`` (500 nA then 1 nA): met, crosstalk_pct of a 1 nA pixel after a 500 nA one at most 0.028%.
   * - R8. RANGE acted on RST2 mid-integration.
     - medium
     - Two-flop synchroniser; RANGE and TINT latched at the frame start.
     - ``sequencer`` testbench (RANGE changed mid-frame and at a clock edge): met, 0 failures in 776 checks.
   * - R9. Leaving standby corrupted the frame in progress.
     - medium
     - SP synchronised, a wake hold, restart at pixel 1, FVAL on the output.
     - ``sequencer`` testbench; ``standby`` (rows wake_error, standby_ratio): met, wake_error_pct 0.012 to 0.049%, standby_ratio 0.0107 to 0.0115 over the five corners; 0 testbench failures.
   * - R10. The OTA's current split could not give both its slew rate and its power.
     - high
     - Tail and branch currents set for settling at ss_hot within the power row (tail 290 uA, branches
       40 uA).
     - ``settling`` at ss_hot, ``readout`` power_mw at tt: met, 183.9 ns at ss_hot; 0.881 mW at tt.
   * - R11. The top of the VCM window left no room for the OTA's PMOS side at 1.62 V.
     - medium
     - VCM 1.06 to 1.12 V from a resistor-free level core; gain checked at the dark level.
     - ``loop`` gain_dark_db: gain_db 77.5 to 82.1 dB at every corner, the worse end included. The window itself is missed at the cold corners (pending vcm-window,
       three recorded searches).
   * - R12. A fixed 1 pF column bus did not match the cluster's own size.
     - medium
     - The lines are derived from the drawn cluster: 128 x 42.10 um x 0.1 fF/um + 127 x the idle cluster's
       extracted port capacitance, 1.6 pF on CBUS and 14.5 pF on the VREF line in every bench.
     - ``cluster_ports`` on the extracted core (rows cluster_cbus_load, cluster_vref_load): met, 7.57 to 7.85 fF on CBUS (row <= 8.35 fF) and 99.8 to 105.7 fF on VREF (row <= 109.9 fF) a cluster.
   * - R13. The read-noise budget left out the OTA noise frozen when CR opens.
     - low
     - The noise bench and its sum include the CR-release term.
     - ``noise`` (stretch row read_noise): met (stretch), read noise 272.6 to 291.5 uV rms, the CR-release term 172 to 209 uV of it.
   * - R14. Single NMOS switches cannot conduct near 1.1 V at ss_cold.
     - high
     - Transmission gates, or a PMOS alone where the node always sits near 1.1 V (the bottom-side transfer
       switch).
     - ``ranges`` and ``settling`` at ss_cold: met, cg_ratio 1.935 and settling 148.7 ns at ss_cold.
   * - R15. The column stage's reset loop (CR closed, unity feedback through the CR gate) had 49.7 deg at
       ss_cold.
     - high
     - The mirror-side cascode's gate capacitance moved off the folded node (L 0.35, W 84) and a fingered
       128/160 um CR gate.
     - ``loop`` pm_reset_deg (locked row column_reset_phase_margin); planted fault cr_pmos_width: met, pm_reset_deg 66.6 to 76.0 deg over the five corners; the planted fault is caught (46 to 58 deg under it at the slow corners).
   * - R16. The sequencer runs before the reference lines have started; the first frame under FVAL is off by
       ~6%.
     - high
     - refs gives READY (its start-up node, buffered), and the sequencer holds every pixel in reset and dump
       while READY is low, then for its wake count, through which RST1 keeps the slot's rhythm (S6). READY
       rises 35 to 87 us after the supply is up.
     - ``powerup`` (supply from 0 V over 40 us, the bench's own power-on reset, the first frame under FVAL
       against a frame 0.57 ms after READY; row startup): met, 0.0077 to 0.034% (row 0.1%). ``make seqbench``:
       the testbench holds READY low from reset and mid-frame (seq_failures 0).
   * - R17. A long standby at 85 C lets the filtered lines droop, and the wake hold cannot restore them.
     - medium
     - Standby discharges the start-up ramp, so the filters are bypassed through standby and for 43 to 98 us
       after the wake, and READY holds the sequencer meanwhile.
     - ``standby`` (SP low for 1001 us, the clock stopped through standby; row wake_error at every corner):
       met, 0.0056 to 0.012% (row 0.1%); standby_ratio 0.0105 to 0.0115 (row 0.008 to 0.012, met).
   * - R18. The reset and dump drivers serve one cluster, but a column holds 128.
     - high
     - VRST and VDUMP are driven by a new block at the column's foot (column_drivers): VRST push-pull with
       nine times its output width switched in while RST1 is high, VDUMP a regulated native follower. The
       reset level keeps a floor in the cluster itself (the pixel joining INT in the second reset half
       cycle draws its photocurrent through RST1), so no column of two or more clusters meets 0.2 mV at
       500 nA; the fix needs the cluster, its layout and the sequencer.
     - ``array`` (N = 128, every pixel dark, 500 nA, 50 nA): dump_sag_mv 7.4 to 16.6 mV (row 20 mV, met);
       reset_error_mv 3.44 to 10.5 mV at 500 nA over the corners (row 0.2 mV, missed, pending with its reason).
       With the pixel joining after RST1 opens and BOOST through the join (A3, A6), in the ``array`` bench
       of four read clusters (sign-off run of commit d5f2d95): dump_sag 7.8 to 17.3 mV (met), reset_error
       1.29 to 2.01 mV (missed, pending).
   * - R19. The column lines are about twice the benched 1.3 pF.
     - medium
     - The first drawing gave 4.05 pF on CBUS and 14.1 pF on the VREF line (368 ns of settling at ss_hot).
       The bottom-side transfer switch became a 2 um PMOS alone and the sample capacitors' held plate moved
       to the top plate (CBUS 7.5 fF a cluster, 1.5 pF for 128), and the VREF replica went to 24 uA.
     - ``settling``, ``loop`` and ``noise`` with 1.6 and 14.5 pF: met, settle_ns 129.8 to 183.9 ns (stretch 200 ns met), pm_deg 89.0 to 89.8 deg, pm_reset_deg >= 66.6 deg, read noise <= 291.5 uV.
   * - R20. The model's plan leaves out the dark level, and a model fault could not be caught.
     - medium
     - The model (model/) fits the dark level (RST1's charge, the BP and CR pedestals) from a
       cluster-and-column block run, carries V_det / R_d in the integrated charge and the DI's gm, and prints
       its own capacity and gain ratio, which project rows hold. The planted fault swaps RST2 and RST2B at the
       core's instance (a mistyped Cint2 in the drawn cell did not extract: doc/design-notes.md).
     - ``model`` at tt: error_pct_fs 0.054% (row 1%), capacity_me 8.25 Me- (row >= 4.0), cg_ratio 1.971 (row 1.8 to 2.2).
       Fault rst2_ports_swapped: caught by model_gain_ratio (0.508 at tt), model_agreement met under it.
   * - R21. The benches idealised what drives and loads the blocks.
     - medium
     - Every sequencer output and the clock reach the slice through a driver's resistance and its line's
       capacitance (benches/drivers.inc, 1 to 3 ns time constants); the OTA, column feedback, refs and
       cluster logic carry estimated wire loads; the cluster core is extracted.
     - Every system bench runs through the fixture: every row above met through it.
   * - C1. The settling bench left out VREF and the real transfer switches.
     - medium
     - ``settling`` charges Csh through the pixel and transfers through the cluster's switches onto refs'
       VREF with its line.
     - ``settling`` vref_err_uv (row vref_settling): met, vref_err_uv 0 to 25 uV (row <= 250 uV).
   * - C2. TINT was not latched with RANGE.
     - medium
     - TINT is latched at the frame start.
     - ``sequencer`` testbench (TINT written mid-frame and at a clock edge): met, 0 failures in 776 checks.
   * - C3. FVAL was not tied to the output.
     - medium
     - FVAL rises at the end of pixel 1's transfer of the first good frame.
     - ``sequencer`` testbench: met, 0 failures in 776 checks.
   * - C4. The array rule TINT >= N was too short.
     - low
     - TINT >= 1.5 N, N at most 170 (README, timing).
     - Documents only; the array bench is pending (array-read).
   * - V1. Every column line was one 0.32 um met2 strap, ~2.1 kOhm over 128 clusters; with CBUS and VREF as
       distributed lines and the read cluster at the far end, settling at ss_hot went from 174 to 252 ns.
     - high
     - The column lines are widened in the drawn cell (CBUS 0.70 um of met4, 362 Ohm over 128 clusters; VREF 0.80 um of met4 beside its met2 track, 275 Ohm), and every bench carries CBUS and the VREF
       line as distributed lines of the kit's metal resistor with the read cluster at the far end
       (benches/lines.inc).
     - ``settling``, ``loop``, ``noise`` and the system benches through benches/lines.inc: met, settle_ns 129.8 to 183.9 ns, vref_err_uv at most 25 uV.
   * - V2. ISF ran up the column into a diode in every cluster, so 128 diodes shared the 4 uA and each
       follower load got 31 nA (the dark output 130 to 190 mV high, OTA gain 55 dB at ss_hot).
     - high
     - The diode moved to the bias block at the column's foot; each cluster keeps its mirror device, and ISF
       runs up the column as a gate line. A column of 128 loads then draws 512 uA, which the array's power
       budget must hold.
     - ``readout`` and ``cluster_cap`` with the diode at the foot: capacity 7.53 to 9.22 Me-, cluster_c_high 1.47 to 1.85 pF. The column's power stands in the
       pending list (array-read).
   * - V3. VRST, VDUMP, VDD and VSS carry the column's reset, dump and supply currents; on 2.1 kOhm the top
       INT is 43 mV short after the reset and VDUMP sags 0.2 V.
     - medium
     - The lines are widened in the drawn cell (VRST 226 Ohm, VDUMP 119 Ohm, VDD 81 Ohm, VSS 75 Ohm over 128 clusters, met4 beside the met2 tracks); the array bench that checks the budgets is not
       built yet.
     - Pending (array-read).
   * - V4. The slice draws 0.881 mW at tt against the 0.85 mW budget, and 1.002 mW at ff_hot.
     - medium
     - None yet: the row (1.0 mW at tt) is met; the VREF replica's current is kept and the budget is
       listed open.
     - ``readout`` power_mw at tt (row slice_power): met, 0.881 mW (row <= 1.0 mW); 0.934 mW with the column
       drivers (run of commit 32d79b0). Pending (power-budget).
   * - V5. Magic's extraction counts the met4-over-met3 overlap through each MIM's capm (32 fF between Tk and
       Bk), which makes the column's static gain read +3 to +4% and C_high ~4% high.
     - low
     - Met4 covers each MIM only where its via3 needs it, which shrinks the counted overlap (3.4 to 3.6 fF between each sample capacitor's plates, 32 fF before).
     - ``settling`` static_error_pct and ``cluster_cap`` on the extraction: static_error_pct -0.11 to +0.15%; cluster_c_high 1.47 to 1.85 pF.
   * - S1. TINT = 255 never sampled: the slot of 3 + 2 TINT half cycles is 513 long, and the 9-bit count
       and length wrapped to 1, so no pixel joined INT.
     - medium
     - The half-cycle count and the slot length are 10 bits wide in rtl/sequencer.sv.
     - ``sequencer`` reset test (TINT 0, 1, 3, 254 and 255 among its cases; row sequencer_reset):
       met, unknown_outputs 0 over 10029 clock edges; the testbench (row sequencer_bench): met, seq_failures 0.
   * - S2. At ngspice's default tolerances the transient keeps a charge error at every large kick on the
       filtered reference nodes (~1e12 Ohm): VCM and VDI climbed ~0.025 mV a frame and the outputs jumped
       0.3 to 0.6 mV from frame to frame (standby at ss_cold read 0.150%).
     - medium
     - The standby and powerup benches, which judge frames hundreds of microseconds apart, run with reltol
       1e-4, abstol 1e-14, chgtol 1e-16 and vntol 1e-8 (about three times the run time). The merged
       ``powerup`` bench keeps reltol at its default: at ss_cold reltol 1e-4 took 1.9 times as long and
       moved no figure by more than 0.0012% of full swing. The circuit is
       unchanged: no current into the nodes was found (under 1 fA through every device on them).
     - ``standby`` and ``powerup`` at tight tolerances: wake_error 0.0056 to 0.012%, startup 0.0077 to 0.034%
       (row 0.1%, both met). The other system benches judge frames within 200 us of each other at the
       default tolerances.
   * - S3. The powerup bench judged the first frame against its third, 80 us after READY, which the
       lines had not yet settled to.
     - medium
     - The clock stops in a reset after the first frame and restarts 0.54 ms after READY; the reference is
       the last frame, about 0.57 ms after READY, and post.py requires at least 0.5 ms.
     - ``powerup`` (row startup): met, 0.0077 to 0.034%; reference_us 568.9 to 569.3.
   * - S4. ngspice applies m on a subcircuit instance only to the devices directly in that subcircuit, so
       a cluster instance with m = 127 simulated one cluster.
     - medium
     - The array bench is a command bench that writes copies of the run's extracted core and logic with
       every device's m and every capacitor multiplied by 127.
     - ``array`` (N = 128): the dump sag with the one-cluster follower was 295 mV at tt, which only the
       multiplied copies show; with the column drivers 7.4 to 16.6 mV.
   * - S5. The system benches start from an operating point in which the start-up bypass is already open,
       CR is open and the OTA's output sits at its rail, and the sequencer's bridges hold every control line
       at VDD/2. At ss_cold the first CR lifts VCM by 24 mV, which its filter then holds, and the first
       edges pumped VDI by 3.7 mV at tt.
     - medium
     - The standby and powerup benches start with a start-up of the lines (standby from SP low, powerup
       from 0 V); the others still start from the operating point, and their figures at ss_cold carry a
       dark level some tens of millivolts off. The model, which judges absolute levels, is held at tt.
     - ``model`` at ss_cold (error_pct_fs 4.9%, not a row there; doc/design-notes.md). Pending
       (bench-start).
   * - S6. The first frame after any hold was reset to a level 0.8 to 0.9 mV off at ff_cold and ff_hot,
       on pixel 1 only (startup 0.1135%, wake_error 0.1105%; run of commit 32d79b0). The drivers' boost
       kicks G and GP at each switch-on, and a 0.5 us reset ends before they settle; the first frame's reset
       ended a 20 us hold with the boost on throughout.
     - high
     - Through the wake count RST1 keeps the slot's rhythm with no pixel on INT, phased so that the first
       frame's reset is the next in it (rtl/sequencer.sv). No compensation capacitance nulls the kick at
       every corner (its sign changes from ff to ss), and faster gate nodes left a larger kick at the reset's
       end (doc/design-notes.md).
     - ``powerup`` and ``standby`` at every corner: startup 0.0077 to 0.034%, wake_error 0.0056 to 0.012%
       (both met). ``make seqbench``: the wake rhythm's checks (second instance, 40-clock count, TINT 3)
       pass, and fail on the previous RTL; seq_failures 0.
   * - A1. With N reads in a slot, read k's CT ended on the edge that closed read k+1's CR; at the far
       cluster CT arrives 1 to 2 ns late, when CR at the foot has already joined OUT to CBUS, so OUT is
       never both settled and held.
     - high
     - A read is four half cycles (CR, gap, CT, hold) and OUT is taken in the hold. The half-cycle count is
       11 bits wide, so N runs to 509 (rtl/sequencer.sv). At the far cluster BPk opens ahead of VSk
       because column_logic delays VSk at the foot.
     - ``sequencer`` testbench at N = 1, 4 and 128 (TINT 2 and 255 at N = 128): seq_failures 0 in 1,672,903
       checks. ``array`` (N = 4, every read taken in its hold): column_sample_order 3.68 to 11.9 ns (row
       >= 1 ns, met). ``readout`` sample_error 0.064 to 0.073% (row <= 0.1%, met). CDS mode is not built
       (pending cds).
   * - A2. VDI is a filtered node with no drive, and the column's INT and detector nodes drag it: 127 lit
       clusters pull it down and a read pixel's DI current collapses until its detector has given up the
       difference.
     - high
     - Not built yet: a follower on the filtered level at the column's foot, with at least 1 mS. The array
       bench measures the shift between the dark and the lit column.
     - ``array``: VDI shift -149 to -172 mV; column_crosstalk 0.46 to 1.62% and column_gain_spread 19.8 to
       31.9% in the lit column (rows 0.1% and 0.5%, unmet). Pending (vdi-drive, column_crosstalk,
       column_gain_spread).
   * - A3. VRST's boost followed RST1: on through the long reset, at rest through the tracking window. At
       N = 128 and TINT 12 the column would draw about 1.21 mW, and a striped scene steps 127 sample
       capacitors into VRST at rest.
     - medium
     - The sequencer's BOOST output drives the column drivers' boost, on from each reset through the join.
       The followers are not gated yet, so the tracking window and the column's power are still open.
     - ``array``: dump_sag 7.8 to 17.3 mV (row <= 20 mV, met); array_reset_error 1.29 to 2.01 mV (row
       <= 0.2 mV, unmet). ``sequencer`` testbench checks BOOST at N = 1, 4 and 128: 0 failures. Pending
       (follower-current, vrst-boost, power-budget, array_reset_error).
   * - A4. A CDS mode latched at a frame start loses or repeats a pixel while FVAL stays high.
     - high
     - Not built yet: the sequencer keeps the mode of the sample it holds, and a change of mode restarts
       the frame at pixel 1 with FVAL low.
     - Pending (cds): the testbench that toggles CDS at every frame boundary comes with the mode.
   * - A5. A series CDS transfer halves the gain, slows settling past the budget and adds noise.
     - medium
     - Not built yet: CDS will transfer the two samples into Cf in turn, the second with its plates
       swapped. The benches' CBUS load follows the drawn cell's (7.61 to 7.89 fF a cluster from its
       extraction).
     - Pending (cds, vcm-window): settling, loop and noise in CDS mode come with the mode. ``cluster_cap``
       on the extraction: cluster_cbus 7.61 to 7.89 fF.
   * - A6. Found in the first ``array`` run at tt: with the pixel joining INT after RST1 opens, every
       sample capacitor of the column starts to track at the join, and the step drove VRST up 80 mV in
       the dark column and 600 mV in the lit one after the boost had ended. Read 0 of that slot read 4% low
       in gain and 10 mV off.
     - high
     - BOOST stays on through the join, and no read takes the free half cycle or the join; the join falls
       between two reads (rtl/sequencer.sv).
     - ``array``: dump_sag 7.8 to 17.3 mV, column_sample_order met (above). ``sequencer`` testbench (join
       placement and BOOST at N = 1, 4, 128): 0 failures.
   * - A7. Found in ``model`` at tt: with the join after RST1, SBUS falls while no follower is powered and
       comes back about 1.2 V at the join, which reaches the floating INT through the followers'
       gate-source capacitance: a pedestal of about 45 mV on every pixel. The model's block runs still
       joined the pixel before RST1 opened, so model_agreement read 5.42%.
     - medium
     - The pedestal is the same for every pixel and signal, so it stays in the circuit. The model's block
       runs follow the slot's timing (join 250 ns after RST1 opens) and fit the capacitance from the join.
     - ``model`` at tt: model_agreement 0.207% (row <= 1%, met), model_capacity 8.75 Me-, model_gain_ratio
       1.965 (met).
   * - A8. Found in the sign-off run of commit f9a1541: the ``linearity`` bench's four in-range frames
       reached only 51 to 70% of the swing over the corners, so the top of the nonlinearity row's 10 to 90%
       window was never sampled.
     - medium
     - The TINTs are set by the corners' extremes of swing per TINT: the lowest frame above 10% of the
       swing at the slowest corner, the highest below 90% at the fastest (8 to 48 high, 10 to 64 low).
     - ``linearity`` in the sign-off run of commit 896935a: frames from 11 to 84% of the swing over the
       corners (``signoff sim`` of the same deck), the highest at 67% or more; nl_pct 0.0342 to 0.2413%
       (row <= 0.5%, met).
   * - A9. Found in ``signoff sim`` of ``linearity`` with about 16 runs on 8 cores: at ff_hot the analog
       side missed two of the sequencer's output events (CR at 1 ns, VSH1 at 23.01 us) while the
       sequencer ran on, and post.py failed the run.
     - medium
     - None in the project: the events are lost in ngspice's link to Icarus (d_cosim), not traced. 30
       reruns of the deck, 16 of them side by side, lost none. Kept open as cosim-events in
       ``signoff/pending``.
     - post.py fails a run in which no transfer ends where FVAL rises, as it did here; a lost event
       elsewhere need not stop a post. The sign-off runs of f9a1541 and 896935a (clean clones through
       ``.ci/run``) measured every run, and every figure of the second but the changed ``linearity``
       bench's equals the first's to the printed digits.
   * - A10. Found tracing the dark column's gain spread: the drawn core reads pixel 1 2.15 mV and pixel 3
       0.21 mV above pixels 2 and 4 at equal light (``readout``, tt), where the schematic reads all four
       alike; the extraction couples the pixels' own nodes unequally.
     - medium
     - None yet: the layout's pixel symmetry is to be redrawn with the cell's next change. Open as
       pixel-coupling in ``signoff/pending``.
     - ``readout`` at tt on the extraction and on the schematic (commit 7a07158): +2.15, -0.06, +0.21 and
       -0.15 mV against 0.00 for all four; offset bench (sign-off run of 896935a): mean +2.11 mV, sigma
       3.84 mV, RMS 4.33 mV (row <= 5 mV, met).
   * - A11. Slice power at TINT 2 and 3 was 1.173 and 1.086 mW (row 1.0 mW, tt).
     - high
     - BOOST four half cycles a slot, 40 boost fingers.
     - ``readout`` slice_power_short, tt (commit 2ea90d3): 0.9856 mW, met.
   * - A12. No document gave the supply ramp that READY's 35 to 87 us needs.
     - medium
     - README, datasheet: 40 us ramp, or SP low until VDD is in range.
     - ``powerup`` (a33c148): READY 35.5 to 86.5 us; no slower ramp run.
