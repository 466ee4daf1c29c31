# Standby: TINT 8, pixel 1 dark (1.10 V) and pixel 4 saturated (0.50 V): full swing 0.6 V. The run starts
# in standby: SP rises at 1 us, READY at 71 us, and the sequencer starts at 93.25 us. SP falls at 215 us,
# in frame 7, and rises 1001 us later; READY rises 70 us after it, and the sequencer restarts at pixel 1
# after its wake time. The last complete frame before standby (frame 6) is compared with the first frame
# after the wake.
# VDD current: 440 uA running, a settling tail of 20 uA, 5 uA settled in standby, 300 uA just after SP
# rises, 430 uA in the rest of the wake hold, 445 uA running again; 0.57 uA of it is the pixels' own
# current (i(vdgnd)). standby_ratio = (5 - 0.57) / (430 - 0.57) = 0.0103160, from the settled standby
# (40 us after SP falls, until 1 us before it rises) and the wake hold (10 to 19 us after SP rises).

[[case]]
name = "wake_error_on_pixel_1"
bench = "standby"
t_run = 93.25e-6
t_end = 1345e-6
base_step = 50e-9
tint = [8]
sp_start = 1e-6
ready_at = 71e-6
standby = [215e-6, 1216e-6]
ready_after = 70e-6
out = [[1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49],
       [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0],
       [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -5e-6], [1e-6, -300e-6], [5e-6, -430e-6], [90e-6, -440e-6], [215e-6, -20e-6],
               [240e-6, -5e-6], [1216e-6, -300e-6], [1221e-6, -430e-6], [1290e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.05, 0.0005]
ready_us = [70.0, 0.02]

[[case]]
name = "wake_error_on_pixel_4"
bench = "standby"
t_run = 93.25e-6
t_end = 1345e-6
base_step = 50e-9
tint = [8]
sp_start = 1e-6
ready_at = 71e-6
standby = [215e-6, 1216e-6]
ready_after = 70e-6
out = [[1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49],
       [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0],
       [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdd_steps = [[0, -5e-6], [1e-6, -300e-6], [5e-6, -430e-6], [90e-6, -440e-6], [215e-6, -20e-6],
               [240e-6, -5e-6], [1216e-6, -300e-6], [1221e-6, -430e-6], [1290e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.066667, 0.0005]

# SP falls at 236 us instead, after frame 7 is complete (frame 6 differs), and READY comes 50 us after
# the wake: the windows and the frames follow SP's edges.
[[case]]
name = "standby_moved"
bench = "standby"
t_run = 93.25e-6
t_end = 1410e-6
base_step = 50e-9
tint = [8]
sp_start = 1e-6
ready_at = 71e-6
standby = [236e-6, 1300e-6]
ready_after = 50e-6
out = [[1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49],
       [1.095, 0.795, 0.945, 0.495], [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000],
       [1.0, 1.0, 1.0, 1.0], [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -5e-6], [1e-6, -300e-6], [5e-6, -430e-6], [90e-6, -440e-6], [236e-6, -20e-6],
               [261e-6, -5e-6], [1300e-6, -300e-6], [1305e-6, -430e-6], [1370e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.05, 0.0005]
ready_us = [50.0, 0.02]

# SP low for 55 us only: the run must fail.
[[case]]
name = "standby_too_short"
bench = "standby"
t_run = 93.25e-6
t_end = 400e-6
base_step = 50e-9
tint = [8]
sp_start = 1e-6
ready_at = 71e-6
standby = [215e-6, 270e-6]
ready_after = 70e-6
out = [[1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49], [1.09, 0.79, 0.94, 0.49],
       [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0],
       [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -5e-6], [1e-6, -300e-6], [5e-6, -430e-6], [90e-6, -440e-6], [215e-6, -20e-6],
               [240e-6, -5e-6], [270e-6, -300e-6], [275e-6, -430e-6], [345e-6, -445e-6]]
i_vdgnd = 0.57e-6
fails = "standby shorter than 1 ms"
