# Array: TINT 6, every pixel dark for two frames, at 500 nA for two and at 50 nA for two. INT at the end
# of each reset sits at VRST plus the frame's reset_offset, and VDUMP at the frame's vdump (V), steady
# through the frame, so that its sag at the sample instants and its dip are the same. The last frame at
# each current is compared with the last dark frame (frame 2 of the run, offset 0, VDUMP 0.9 V); the
# first dark frame's values must not count.

[[case]]
name = "worst_at_500n"
bench = "array"
t_run = 22.0e-6
t_end = 115e-6
tint = [6]
iph_frames = [0, 0, 500e-9, 500e-9, 50e-9, 50e-9]
pixel_current = [[0, 0, 0, 0], [0, 0, 0, 0], [500e-9, 500e-9, 500e-9, 500e-9], [500e-9, 500e-9, 500e-9, 500e-9],
                 [50e-9, 50e-9, 50e-9, 50e-9]]
reset_offset = [0.001, 0.0, -0.0004, -0.0003, 0.0001, 0.00005]
vdump_frames = [0.95, 0.9, 0.88, 0.885, 0.897, 0.898]
[case.expect]
reset_error_500n_mv = [0.3, 0.001]
reset_error_50n_mv = [0.05, 0.001]
reset_error_mv = [0.3, 0.001]
dump_sag_500n_mv = [15.0, 0.01]
dump_sag_50n_mv = [2.0, 0.01]
dump_sag_mv = [15.0, 0.01]
dump_dip_500n_mv = [15.0, 0.01]
dump_dip_mv = [15.0, 0.01]

[[case]]
name = "worst_at_50n"
bench = "array"
t_run = 22.0e-6
t_end = 115e-6
tint = [6]
iph_frames = [0, 0, 500e-9, 500e-9, 50e-9, 50e-9]
pixel_current = [[0, 0, 0, 0], [0, 0, 0, 0], [500e-9, 500e-9, 500e-9, 500e-9], [500e-9, 500e-9, 500e-9, 500e-9],
                 [50e-9, 50e-9, 50e-9, 50e-9]]
reset_offset = [0.001, 0.0, -0.0001, -0.00015, 0.0002, 0.00025]
vdump_frames = [0.95, 0.9, 0.897, 0.898, 0.88, 0.885]
[case.expect]
reset_error_500n_mv = [0.15, 0.001]
reset_error_50n_mv = [0.25, 0.001]
reset_error_mv = [0.25, 0.001]
dump_sag_mv = [15.0, 0.01]

# No dark frame: the run must fail.
[[case]]
name = "no_dark_frame"
bench = "array"
t_run = 22.0e-6
t_end = 115e-6
tint = [6]
iph_frames = [500e-9, 500e-9, 500e-9, 500e-9, 50e-9, 50e-9]
pixel_current = [[500e-9, 500e-9, 500e-9, 500e-9], [500e-9, 500e-9, 500e-9, 500e-9], [500e-9, 500e-9, 500e-9, 500e-9],
                 [500e-9, 500e-9, 500e-9, 500e-9], [50e-9, 50e-9, 50e-9, 50e-9]]
vdump_frames = [0.9]
fails = "frames at"
