# Linearity: one TINT a frame, OUT = 1.0 V - 0.02 V/us x t on pixels 1 to 3 and pixel 4 saturated at
# 0.50 V in every frame (swing 0.5 V), except for a bend on the frames inside 10-90% of the swing that is
# orthogonal to a line through their points, so that the least-squares line is the straight one and
# nl_pct is the bend's largest point over 0.5 V.

# The deck's frames (TINT 10 to 40: 5 to 20 us): +0.5, -0.5, -0.5, +0.5 mV, so nl_pct = 0.5 mV / 0.5 V =
# 0.1 over 4 points. Pixel 4 reads 0.501, 0.500, 0.499 and 0.500 V: the full swing is from their mean.
[[case]]
name = "bend_inside"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 242e-6
tint = [10, 20, 30, 40]
out = [[0.9005, 0.9005, 0.9005, 0.501], [0.7995, 0.7995, 0.7995, 0.500], [0.6995, 0.6995, 0.6995, 0.499],
       [0.6005, 0.6005, 0.6005, 0.500]]
[case.expect]
nl_pct = [0.1, 0.001]
swing_v = [0.5, 0.0005]
points = [4, 0]

# A first frame at 2 us (7.7% of the swing) 1.5 mV off the line, outside the judged range: it must not
# count. The bend is the other way round, -0.8, +0.8, +0.8, -0.8 mV: nl_pct = 0.16.
[[case]]
name = "bend_inside_first_frame_outside"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 254e-6
tint = [4, 10, 20, 30, 40]
out = [[0.9615, 0.9615, 0.9615, 0.50], [0.8992, 0.8992, 0.8992, 0.50], [0.8008, 0.8008, 0.8008, 0.50],
       [0.7008, 0.7008, 0.7008, 0.50], [0.5992, 0.5992, 0.5992, 0.50]]
[case.expect]
nl_pct = [0.16, 0.001]
swing_v = [0.5, 0.0005]
points = [4, 0]

# Pixels 1 and 2 differ by +-3 mV in turns that cancel in the mean of pixels 1 to 3, which has the bend of
# the first case: nl_pct = 0.1. Pixel 1 alone would read 0.82.
[[case]]
name = "unequal_pixels_mean"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 242e-6
tint = [10, 20, 30, 40]
out = [[0.9035, 0.8975, 0.9005, 0.50], [0.7965, 0.8025, 0.7995, 0.50], [0.7025, 0.6965, 0.6995, 0.50],
       [0.5975, 0.6035, 0.6005, 0.50]]
[case.expect]
nl_pct = [0.1, 0.001]
swing_v = [0.5, 0.0005]
points = [4, 0]

# Only three frames inside 10-90% of the swing: the run must fail.
[[case]]
name = "three_frames_in_range"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 242e-6
tint = [10, 20, 30, 40]
out = [[0.9005, 0.9005, 0.9005, 0.50], [0.80, 0.80, 0.80, 0.50], [0.70, 0.70, 0.70, 0.50],
       [0.52, 0.52, 0.52, 0.50]]
fails = "frames within 10-90% of the swing"

# Pixel 4 at the sweep's current (it does not saturate): the run must fail.
[[case]]
name = "pixel_4_not_saturated"
bench = "linearity"
base_step = 20e-9
t_run = 22.0e-6
t_end = 242e-6
tint = [10, 20, 30, 40]
out = [[0.90, 0.90, 0.90, 0.90], [0.80, 0.80, 0.80, 0.80], [0.70, 0.70, 0.70, 0.70],
       [0.60, 0.60, 0.60, 0.60]]
fails = "does not saturate"
