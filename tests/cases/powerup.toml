# Power-up and standby: VDD rises from 0 V between 5 and 45 us, READY rises at 150 us and the sequencer
# starts at 172.25 us. TINT 8, pixel 1 dark (1.10 V) and pixel 4 saturated (0.50 V) in the reference
# frame: full swing 0.6 V. The clock stops at 197.5 us, in the reset of the second frame's second slot,
# and restarts at 700 us. Frame 1 holds the pause, frame 2 runs whole after it, and frame 3 (pixel 1 joins
# at 735.5 us, 585.5 us after READY) is the last complete frame before SP falls at 760 us, so it is the
# reference. SP rises again at 1761 us, READY 70 us later, and frame 5 is the first after the wake (frame
# 4 is cut by the standby). ready_us counts from the supply reaching 99% (44.6 us). On the generator's
# 50 ns grid READY crosses VDD/2 at 150.02 us, so reference_us is 585.48 us (+- 30 ns, an eighth of a
# half clock).
# VDD current: 430 uA running, a tail of 20 uA just after SP falls, 5 uA settled in standby, 430 uA in the
# wake hold, 445 uA running again; 0.57 uA of it is the pixels' own current (i(vdgnd)). standby_ratio =
# (5 - 0.57) / (430 - 0.57) = 0.0103160, from the settled standby (40 us after SP falls, until 1 us before
# it rises) and the wake hold (10 to 19 us after SP rises).

[[case]]
name = "first_frame_on_pixel_1_wake_on_pixel_4"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1880e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [760e-6, 1761e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdd_steps = [[0, -1e-6], [45e-6, -430e-6], [760e-6, -20e-6], [785e-6, -5e-6], [1761e-6, -430e-6],
               [1830e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
first_frame_error_pct = [0.05, 0.0005]
wake_error_pct = [0.066667, 0.0005]
standby_ratio = [0.0103160, 0.000001]
ready_us = [105.4, 0.05]
wake_ready_us = [70.0, 0.02]
reference_us = [585.48, 0.03]
swing_v = [0.6, 0.0001]

# The other way round: the first frame off most on pixel 4, the wake on pixel 1.
[[case]]
name = "first_frame_on_pixel_4_wake_on_pixel_1"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1880e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [760e-6, 1761e-6]
ready_after = 70e-6
out = [[1.1001, 0.8001, 0.9498, 0.5004], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1003, 0.8001, 0.9498, 0.5002]]
i_vdd_steps = [[0, -1e-6], [45e-6, -430e-6], [760e-6, -20e-6], [785e-6, -5e-6], [1761e-6, -430e-6],
               [1830e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
first_frame_error_pct = [0.066667, 0.0005]
wake_error_pct = [0.05, 0.0005]

# SP falls at 780 us instead, after frame 4 is complete (frame 3 differs), and READY comes 50 us after the
# wake: the reference, the windows and the frames follow SP's edges.
[[case]]
name = "standby_moved"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1900e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [780e-6, 1790e-6]
ready_after = 50e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.09, 0.79, 0.94, 0.49], [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0],
       [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdd_steps = [[0, -1e-6], [45e-6, -430e-6], [780e-6, -20e-6], [805e-6, -5e-6], [1790e-6, -430e-6],
               [1850e-6, -445e-6]]
i_vdgnd = 0.57e-6
[case.expect]
first_frame_error_pct = [0.05, 0.0005]
wake_error_pct = [0.066667, 0.0005]
standby_ratio = [0.0103160, 0.000001]
reference_us = [605.48, 0.03]
wake_ready_us = [50.0, 0.02]

# SP low for 140 us only: the run must fail.
[[case]]
name = "standby_too_short"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1100e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [760e-6, 900e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdgnd = 0.57e-6
fails = "standby shorter than 1 ms"

# READY rises after the sequencer has started: the run must fail.
[[case]]
name = "ready_after_the_start"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1880e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 180e-6
standby = [760e-6, 1761e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdgnd = 0.57e-6
fails = "a pixel integrates before READY"

# The clock pauses at 197 us, at the sample that starts a slot (RST1 open): the run must fail.
[[case]]
name = "pause_outside_a_reset"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1880e-6
pause = [197e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [760e-6, 1761e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdgnd = 0.57e-6
fails = "the clock pauses outside a reset"

# The clock pauses at 191.5 us, before the first frame's last read: the run must fail.
[[case]]
name = "pause_in_the_first_frame"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1880e-6
pause = [191.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [760e-6, 1761e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000], [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdgnd = 0.57e-6
fails = "the clock pauses before the first frame is read"

# SP falls at 740 us, so the last complete frame before standby is frame 2, the one right after the
# pause: the run must fail.
[[case]]
name = "reference_right_after_the_pause"
bench = "powerup"
base_step = 50e-9
t_run = 172.25e-6
t_end = 1860e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
standby = [740e-6, 1741e-6]
ready_after = 70e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.1000, 0.8000, 0.9500, 0.5000],
       [1.0, 1.0, 1.0, 1.0], [1.1001, 0.8001, 0.9498, 0.5004]]
i_vdgnd = 0.57e-6
fails = "no complete frame between the pause and the reference frame"
