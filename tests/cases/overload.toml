# Overload: four frames of TINT 16. Pixel 1 saturates (0.50 V) and pixel 3 is dark (1.10 V), so the full
# swing is 0.6 V. Frame 2 holds the dim pair (pixels 2 and 4), frame 4 the dark pair; frames 1 and 3 carry
# other values so that a wrong frame shows. crosstalk_pct is the larger pair difference over 0.6 V.

[[case]]
name = "dim_pair_larger"
bench = "overload"
t_run = 22.0e-6
t_end = 170e-6
tint = [16]
out = [[0.52, 0.95, 1.08, 0.96], [0.50, 0.9000, 1.10, 0.8997],
       [0.51, 1.05, 1.09, 1.06], [0.50, 1.0998, 1.10, 1.1000]]
[case.expect]
crosstalk_dim_pct = [0.05, 0.0005]
crosstalk_dark_pct = [0.033333, 0.0005]
crosstalk_pct = [0.05, 0.0005]
swing_v = [0.6, 0.0005]

[[case]]
name = "dark_pair_larger"
bench = "overload"
t_run = 22.0e-6
t_end = 170e-6
tint = [16]
out = [[0.52, 0.95, 1.08, 0.96], [0.50, 0.9000, 1.10, 0.90012],
       [0.51, 1.05, 1.09, 1.06], [0.50, 1.1003, 1.10, 1.1000]]
[case.expect]
crosstalk_dim_pct = [0.02, 0.0005]
crosstalk_dark_pct = [0.05, 0.0005]
crosstalk_pct = [0.05, 0.0005]
swing_v = [0.6, 0.0005]
