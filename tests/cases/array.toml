# Array: N = 4 reads a slot, TINT 9 (slots of 22 half cycles, frames of 22 us from 22.25 us). The idle
# clusters are dark in frame 0 and at 500 nA from frame 1 on; frame 0 is judged against frame 1. Every
# row has pixels 1 and 4 dark at 1.10 V in the dark frame, pixel 2 saturated at 0.50 V (full swing 0.6 V)
# and pixel 3 at its own current I (the case's ir), 0.2 g (I / 100 nA) below pixel 1 of the same frame,
# where g is the row's relative gain: its conversion gain is g x 0.2 V / (100 nA x 4.5 us / q), so a
# frame's spread is (largest g - smallest g) / mean g. INT at the end of each reset sits at VRST plus the
# frame's offset for the row, VDUMP at the far row and VDI at the frame's levels. The far row's BPk and VSk
# open some ns after each sample at the foot: BPk falls at 3, BPkB rises at 4, VSkB rises at 8 and VSk
# falls at 9 ns (a lead of 4 ns) unless the case says otherwise for a sample (from the first after the wake).
# Known answers:
#   crosstalk_pct = the largest |dark pixel lit - dark pixel dark| of pixels 1 and 4, / 0.6 V
#   gain_spread_pct = the worse frame's spread, reset_error_mv = the largest offset change,
#   dump_sag_mv = dump_dip_mv = the dark level less the lit level, bp_lead_ns = the smallest lead,
#   vdi_shift_mv = the lit level less the dark level.

# Crosstalk worst on row 2's pixel 4 (-0.35 mV: 0.058333%), the lit frame's spread the worse
# ((1.004 - 0.998) / 1.0005 = 0.59970%; dark (1.002 - 0.999) / 1.0005 = 0.29985%), reset worst on row 2
# (-0.4 mV), VDUMP 15 mV low, VDI 30 mV low, and sample 5 (pixel 2, Csh2) with VSk's first edge at
# 6.5 ns: 2.5 ns.
[[case]]
name = "worst_row_2_lit_spread"
bench = "array"
t_run = 22.25e-6
t_end = 71.5e-6
tint = [9]
iph_frames = [0, 500e-9]
vdump_frames = [0.90, 0.885]
vdi_frames = [0.73, 0.70]
reset_offset = [[0, 0, 0, 0], [1e-4, 2e-4, -4e-4, 1e-4]]
ir = [100e-9, 50e-9, 75e-9, 25e-9]
out = [[[1.10, 1.10, 1.10, 1.10], [0.5, 0.5, 0.5, 0.5], [0.90, 0.9998, 0.95015, 1.04995], [1.10, 1.10, 1.10, 1.10]],
       [[1.1001, 1.0997, 1.1002, 1.10], [0.5, 0.5, 0.5, 0.5], [0.9001, 0.9993, 0.9502, 1.0501],
        [1.10, 1.1001, 1.09965, 1.10005]]]
far_delays_ns = {"5" = {vs = 7.0, vsb = 6.5}}
[case.expect]
crosstalk_row0_pct = [0.016667, 0.00001]
crosstalk_row1_pct = [0.05, 0.00001]
crosstalk_row2_pct = [0.058333, 0.00001]
crosstalk_pct = [0.058333, 0.00001]
gain_spread_dark_pct = [0.29985, 0.00005]
gain_spread_lit_pct = [0.59970, 0.00005]
gain_spread_pct = [0.59970, 0.00005]
reset_error_mv = [0.4, 0.0001]
dump_sag_mv = [15.0, 0.001]
dump_dip_mv = [15.0, 0.001]
bp_lead_ns = [2.5, 0.001]
swing_v = [0.6, 0.00001]
vdi_shift_mv = [-30.0, 0.001]

# The other orders: crosstalk worst on row 3's pixel 1 (0.45 mV: 0.075%), the dark frame's spread the
# worse ((1.002 - 0.997) / 1.0 = 0.5%; lit 0.002 / 1.0 = 0.2%), reset worst on row 0 (+0.5 mV), VDUMP
# 7 mV low, VDI 15 mV high, and sample 2 (pixel 3, Csh1) with BPkB rising at 5.5 ns: 2.5 ns.
[[case]]
name = "worst_row_3_dark_spread"
bench = "array"
t_run = 22.25e-6
t_end = 71.5e-6
tint = [9]
iph_frames = [0, 500e-9]
vdump_frames = [0.90, 0.893]
vdi_frames = [0.73, 0.745]
reset_offset = [[0, 0, 0, 0], [5e-4, -1e-4, 2e-4, 0]]
ir = [25e-9, 100e-9, 50e-9, 75e-9]
out = [[[1.10, 1.10, 1.10, 1.10], [0.5, 0.5, 0.5, 0.5], [1.05015, 0.90, 0.9998, 0.94985], [1.10, 1.10, 1.10, 1.10]],
       [[1.10, 1.1001, 1.0998, 1.10045], [0.5, 0.5, 0.5, 0.5], [1.05, 0.8999, 0.9998, 0.9506],
        [1.10005, 1.10, 1.1001, 1.0998]]]
far_delays_ns = {"2" = {bp = 5.0, bpb = 5.5}}
[case.expect]
crosstalk_row3_pct = [0.075, 0.00001]
crosstalk_pct = [0.075, 0.00001]
gain_spread_dark_pct = [0.5, 0.00005]
gain_spread_lit_pct = [0.2, 0.00005]
gain_spread_pct = [0.5, 0.00005]
reset_error_mv = [0.5, 0.0001]
dump_sag_mv = [7.0, 0.001]
bp_lead_ns = [2.5, 0.001]
vdi_shift_mv = [15.0, 0.001]

# The idle clusters never lit: the run must fail.
[[case]]
name = "no_lit_frame"
bench = "array"
t_run = 22.25e-6
t_end = 71.5e-6
tint = [9]
iph_frames = [0]
vdump_frames = [0.90]
reset_offset = [[0, 0, 0, 0]]
ir = [100e-9, 50e-9, 75e-9, 25e-9]
out = [[[1.10, 1.10, 1.10, 1.10], [0.5, 0.5, 0.5, 0.5], [0.9, 0.9, 0.9, 0.9], [1.10, 1.10, 1.10, 1.10]]]
fails = "one with them lit are needed"

# Row 2's select stuck high: two rows are selected through the other rows' transfers, and the run must fail.
[[case]]
name = "select_stuck"
bench = "array"
t_run = 22.25e-6
t_end = 71.5e-6
tint = [9]
iph_frames = [0, 500e-9]
vdump_frames = [0.90, 0.885]
reset_offset = [[0, 0, 0, 0]]
ir = [100e-9, 50e-9, 75e-9, 25e-9]
out = [[[1.10, 1.10, 1.10, 1.10], [0.5, 0.5, 0.5, 0.5], [0.9, 0.9, 0.9, 0.9], [1.10, 1.10, 1.10, 1.10]]]
sel_stuck = 2
fails = "rows selected through the transfer"

# Pixel 2 reads 1.05 V: no full swing, and the run must fail.
[[case]]
name = "no_saturated_pixel"
bench = "array"
t_run = 22.25e-6
t_end = 71.5e-6
tint = [9]
iph_frames = [0, 500e-9]
vdump_frames = [0.90, 0.885]
reset_offset = [[0, 0, 0, 0]]
ir = [100e-9, 50e-9, 75e-9, 25e-9]
out = [[[1.10, 1.10, 1.10, 1.10], [1.05, 1.05, 1.05, 1.05], [0.9, 0.9, 0.9, 0.9], [1.10, 1.10, 1.10, 1.10]]]
fails = "pixel 2 does not saturate"
