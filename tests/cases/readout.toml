# Readout: frame A (TINT 12) in range, frame B (TINT 56) saturating, then frames C (TINT 2) and D (TINT 3),
# as the readout deck runs them.
# INT falls at 50 nA / 1.5 pF from 1.1 V to each pixel's floor; T - B = 0.85 INT - 0.98; the column
# gives OUT = 1.1 - 0.98 (1.22 - 1.1 - (T - B)).
# Known answers (q = 1.602176634e-19 C):
#   knee t_k = (1.1 - floor) x 1.5 pF / 50 nA, and the output leaves its line 0.5% of full swing later,
#   t_k + 0.005 (t_k - 20 ns), so capacity = 50 nA x that / q: 5.17496 Me- at floor 0.55, 4.70451 at 0.60
#   c_high_pf = 1.5; int_swing_v = 1.1 - 50 nA x 20 ns / 1.5 pF - 0.60 = 0.499333
#   swing_v = 0.98 x 0.85 x 0.499333 = 0.415945
#   settle_ns = 25 ns x ln(1000) = 172.694 (the largest tau of frame B)
#   sample_error_pct = (0.3 mV - (-0.2 mV)) / 0.415945 V = 0.120208
#   power_mw = (410 + 10 uA) x 1.8 V = 0.756 (frame B's slots only); frames C and D at 600 and 550 uA,
#   1.098 and 1.008 mW, in either order, and power_short_mw the larger, 1.098

[[case]]
name = "worst_pixel_last"
bench = "readout"
t_run = 22.0e-6
t_end = 191e-6
tint = [12, 56, 2, 3]
range = [1]
iph = 50e-9
c_high = 1.5e-12
floor = [[0.55, 0.55, 0.55, 0.55], [0.55, 0.55, 0.55, 0.60]]
tau_ns = [[20, 20, 20, 20], [18, 22, 20, 25]]
sample_error = [[3e-4, -2e-4, 0, 1e-4], [0, 0, 0, 0]]
i_vdd_frames = [-500e-6, -410e-6, -600e-6, -550e-6]
i_vddref = -10e-6
[case.expect]
capacity_me = [4.70451, 0.005]
c_high_pf = [1.5, 0.001]
int_swing_v = [0.499333, 0.0005]
swing_v = [0.415945, 0.0005]
settle_ns = [172.694, 3.0]
sample_error_pct = [0.120208, 0.002]
power_mw = [0.756, 0.0005]
power_tint2_mw = [1.098, 0.0005]
power_tint3_mw = [1.008, 0.0005]
power_short_mw = [1.098, 0.0005]

[[case]]
name = "worst_pixel_first"
bench = "readout"
t_run = 22.0e-6
t_end = 191e-6
tint = [12, 56, 2, 3]
range = [1]
iph = 50e-9
c_high = 1.5e-12
floor = [[0.55, 0.55, 0.55, 0.55], [0.60, 0.55, 0.55, 0.55]]
tau_ns = [[20, 20, 20, 20], [25, 22, 18, 20]]
sample_error = [[1e-4, 0, -2e-4, 3e-4], [0, 0, 0, 0]]
i_vdd_frames = [-500e-6, -410e-6, -550e-6, -600e-6]
i_vddref = -10e-6
[case.expect]
capacity_me = [4.70451, 0.005]
c_high_pf = [1.5, 0.001]
int_swing_v = [0.499333, 0.0005]
swing_v = [0.415945, 0.0005]
settle_ns = [172.694, 3.0]
sample_error_pct = [0.120208, 0.002]
power_mw = [0.756, 0.0005]
power_tint2_mw = [1.008, 0.0005]
power_tint3_mw = [1.098, 0.0005]
power_short_mw = [1.098, 0.0005]

# The low range names its capacitance c_low_pf: 0.8 pF, knee (1.1 - 0.55) x 0.8 pF / 50 nA = 8.8 us,
# capacity 50 nA x (8.8 us + 0.005 x 8.78 us) / q = 2.75996 Me-.
[[case]]
name = "low_range"
bench = "readout"
t_run = 22.0e-6
t_end = 191e-6
tint = [12, 56, 2, 3]
range = [0]
iph = 50e-9
c_low = 0.8e-12
floor = [[0.55, 0.55, 0.55, 0.55]]
i_vdd_frames = [-500e-6, -410e-6, -600e-6, -550e-6]
i_vddref = -10e-6
[case.expect]
capacity_me = [2.75996, 0.005]
c_low_pf = [0.8, 0.001]

# The run ends inside frame D: its reads are missing, and the run must fail.
[[case]]
name = "ends_before_frame_d"
bench = "readout"
t_run = 22.0e-6
t_end = 185e-6
tint = [12, 56, 2, 3]
range = [1]
iph = 50e-9
c_high = 1.5e-12
floor = [[0.55, 0.55, 0.55, 0.55]]
i_vdd_frames = [-500e-6, -410e-6, -600e-6, -550e-6]
i_vddref = -10e-6
fails = "16 needed"
