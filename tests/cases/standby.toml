# Standby: TINT 8, pixel 1 dark (1.10 V) and pixel 4 saturated (0.50 V): full swing 0.6 V. SP falls
# mid-frame 4; after the wake hold the sequencer restarts at pixel 1. The third frame before standby is
# compared with the first frame after the wake.
# VDD current: 440 uA running, a settling tail of 20 uA, 5 uA settled in standby, 300 uA just after SP
# rises, 430 uA in the rest of the wake hold, 445 uA running again; 0.57 uA of it is the pixels' own
# current (i(vdgnd)). standby_ratio = (5 - 0.57) / (430 - 0.57) = 0.0103160, from the settled standby
# (40 us after SP falls, until 1 us before it rises) and the wake hold (10 to 19 us after SP rises).

[[case]]
name = "wake_error_on_pixel_1"
bench = "standby"
t_run = 22.0e-6
t_end = 183e-6
tint = [8]
standby = [85e-6, 140e-6]
out = [[1.09, 0.79, 0.94, 0.49], [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000],
       [1.0, 1.0, 1.0, 1.0], [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -440e-6], [85e-6, -20e-6], [110e-6, -5e-6], [140e-6, -300e-6], [145e-6, -430e-6],
               [161e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.05, 0.0005]

[[case]]
name = "wake_error_on_pixel_4"
bench = "standby"
t_run = 22.0e-6
t_end = 183e-6
tint = [8]
standby = [85e-6, 140e-6]
out = [[1.09, 0.79, 0.94, 0.49], [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000],
       [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdd_steps = [[0, -440e-6], [85e-6, -20e-6], [110e-6, -5e-6], [140e-6, -300e-6], [145e-6, -430e-6],
               [161e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.066667, 0.0005]

# The same with SP low from 90 to 150 us: the current windows follow SP's edges.
[[case]]
name = "standby_moved"
bench = "standby"
t_run = 22.0e-6
t_end = 193e-6
tint = [8]
standby = [90e-6, 150e-6]
out = [[1.09, 0.79, 0.94, 0.49], [1.095, 0.795, 0.945, 0.495], [1.1000, 0.8000, 0.9500, 0.5000],
       [1.0, 1.0, 1.0, 1.0], [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -440e-6], [90e-6, -20e-6], [115e-6, -5e-6], [150e-6, -300e-6], [155e-6, -430e-6],
               [171e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
standby_ratio = [0.0103160, 0.000001]
wake_error_pct = [0.05, 0.0005]
