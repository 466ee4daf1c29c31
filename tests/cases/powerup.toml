# Power-up: VDD rises from 0 V between 5 and 45 us, READY rises at 150 us and the sequencer starts at
# 172.25 us. TINT 8, pixel 1 dark (1.10 V) and pixel 4 saturated (0.50 V) in the last frame: full swing
# 0.6 V. The clock stops at 197.5 us, in the reset of the second frame's second slot, and restarts at
# 700 us. Frame 1 holds the pause, frame 2 runs whole after it, and frame 3 (pixel 1 joins at 735.5 us,
# 585.5 us after READY) is the last complete frame and the reference. ready_us counts from the supply
# reaching 99% (44.6 us).

[[case]]
name = "first_frame_on_pixel_1"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
[case.expect]
first_frame_error_pct = [0.05, 0.0005]
ready_us = [105.4, 0.05]
reference_us = [585.495, 0.01]
swing_v = [0.6, 0.0001]

[[case]]
name = "first_frame_on_pixel_4"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1001, 0.8001, 0.9498, 0.5004], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
[case.expect]
first_frame_error_pct = [0.066667, 0.0005]

# Five complete frames: the fourth differs, so only the last one gives this answer.
[[case]]
name = "last_frame_is_the_reference"
bench = "powerup"
t_run = 172.25e-6
t_end = 780e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.09, 0.79, 0.94, 0.49], [1.1000, 0.8000, 0.9500, 0.5000]]
[case.expect]
first_frame_error_pct = [0.05, 0.0005]
reference_us = [605.495, 0.01]

# READY rises after the sequencer has started: the run must fail.
[[case]]
name = "integrates_before_ready"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 180e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "a pixel integrates before READY"

# The supply is up from the start: the run must fail.
[[case]]
name = "no_ramp"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "the supply does not start from 0 V"

# No pause and three frames: the last one starts 71 us after READY, too early.
[[case]]
name = "reference_too_early"
bench = "powerup"
t_run = 172.25e-6
t_end = 240e-6
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "the reference frame starts less than 0.5 ms after READY"

# The clock stops at 197 us, in a transfer (h = 5): the run must fail.
[[case]]
name = "pause_outside_a_reset"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [197e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "the clock pauses outside a reset"

# The clock stops at 191.5 us, before the first frame's pixel 4 is read: the run must fail.
[[case]]
name = "pause_in_the_first_frame"
bench = "powerup"
t_run = 172.25e-6
t_end = 760e-6
pause = [191.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0],
       [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "the clock pauses before the first frame is read"

# The run ends after the frame that follows the pause's: that frame is the last complete one, and no
# whole frame runs between the pause and it.
[[case]]
name = "reference_right_after_the_pause"
bench = "powerup"
t_run = 172.25e-6
t_end = 740e-6
pause = [197.5e-6, 700e-6]
tint = [8]
ramp = [5e-6, 45e-6]
ready_at = 150e-6
out = [[1.1003, 0.8001, 0.9498, 0.5002], [1.0, 1.0, 1.0, 1.0], [1.1000, 0.8000, 0.9500, 0.5000]]
fails = "no complete frame between the pause and the reference frame"
