# Linearity: one TINT a frame as the high-range deck runs them (2 to 20 us, then 32 us saturating).
# OUT = 1.0 V - 0.02 V/us x t except for a bend on three of the six frames inside 10-90% of the 0.5 V
# swing: +0.5, -1.0, +0.5 mV. That bend is orthogonal to a line through those six points, so the
# least-squares line is the straight one and nl_pct = 1.0 mV / 0.5 V = 0.2. The first frame (2 us, 8% of
# the swing) lies 1.5 mV off the line; it is outside the judged range and must not count.

[[case]]
name = "bend_at_low_end"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 492e-6
tint = [4, 10, 16, 22, 28, 34, 40, 64]
out = [[0.9615, 0.9615, 0.9615, 0.9615], [0.9005, 0.9005, 0.9005, 0.9005], [0.8390, 0.8390, 0.8390, 0.8390],
       [0.7805, 0.7805, 0.7805, 0.7805], [0.72, 0.72, 0.72, 0.72], [0.66, 0.66, 0.66, 0.66],
       [0.60, 0.60, 0.60, 0.60], [0.50, 0.50, 0.50, 0.50]]
[case.expect]
nl_pct = [0.2, 0.002]
swing_v = [0.5, 0.0005]
points = [6, 0]

[[case]]
name = "bend_at_high_end"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 492e-6
tint = [4, 10, 16, 22, 28, 34, 40, 64]
out = [[0.9615, 0.9615, 0.9615, 0.9615], [0.90, 0.90, 0.90, 0.90], [0.84, 0.84, 0.84, 0.84],
       [0.78, 0.78, 0.78, 0.78], [0.7205, 0.7205, 0.7205, 0.7205], [0.6590, 0.6590, 0.6590, 0.6590],
       [0.6005, 0.6005, 0.6005, 0.6005], [0.50, 0.50, 0.50, 0.50]]
[case.expect]
nl_pct = [0.2, 0.002]
swing_v = [0.5, 0.0005]
points = [6, 0]
