# Offset: the four outputs of one dark frame; pixel 1 lies 2 mV from their mean, so
# pixel_offset_mv = 2 mV x sqrt(4/3) = 2.309401, with the sign of pixel 1's difference.

[[case]]
name = "pixel_1_high"
bench = "offset"
t_run = 22.0e-6
t_end = 36e-6
tint = [4]
out = [[1.1030, 1.1000, 1.0990, 1.1020]]
[case.expect]
pixel_offset_mv = [2.309401, 0.001]

[[case]]
name = "pixel_1_low"
bench = "offset"
t_run = 22.0e-6
t_end = 36e-6
tint = [4]
out = [[1.0990, 1.1000, 1.1030, 1.1020]]
[case.expect]
pixel_offset_mv = [-2.309401, 0.001]
