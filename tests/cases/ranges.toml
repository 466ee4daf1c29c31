# Ranges: frame 1 in the high range (1.5 pF), frame 2 in the low range (0.8 pF), TINT 20 (10 us), pixel 1
# dark and pixels 2 to 4 at 20 nA. Through the follower (0.85) and the column (0.98), a pixel's output falls
# 0.98 x 0.85 x q / C for each electron: 88.9742 uV/ke- at 1.5 pF, 166.8266 at 0.8 pF, ratio 1.875.

[[case]]
name = "high_then_low"
bench = "ranges"
t_run = 22.0e-6
t_end = 113e-6
tint = [20]
range = [1, 0]
iph = 20e-9
pixel_current = [[0, 20e-9, 20e-9, 20e-9]]
c_high = 1.5e-12
c_low = 0.8e-12
[case.expect]
cg_high_uv_per_ke = [88.9742, 0.05]
cg_low_uv_per_ke = [166.8266, 0.1]
cg_ratio = [1.875, 0.001]
