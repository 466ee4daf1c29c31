# Injection: TINT 56, two frames; pixel 1 delivers its 20 nA whole, pixels 2 and 4 deliver a fraction of
# 1 nA, pixel 3 is dark, and 0.05 nA of leakage reaches INT from every pixel. The bench's figure is the
# worse of pixels 2 and 4: 93.0%. DET2 sits at 0.312 V while pixel 2 is on INT (0.345 V otherwise).

[[case]]
name = "worse_on_pixel_2"
bench = "injection"
base_step = 20e-9
t_run = 22.0e-6
t_end = 257e-6
tint = [56]
ical = 20e-9
ilow = 1e-9
pixel_current = [[20e-9, 0.93e-9, 0, 0.95e-9]]
leak = 0.05e-9
det2 = [0.312, 0.345]
[case.expect]
efficiency_pct = [93.0, 0.05]
det_v = [0.312, 0.0005]

[[case]]
name = "worse_on_pixel_4"
bench = "injection"
base_step = 20e-9
t_run = 22.0e-6
t_end = 257e-6
tint = [56]
ical = 20e-9
ilow = 1e-9
pixel_current = [[20e-9, 0.95e-9, 0, 0.93e-9]]
leak = 0.05e-9
det2 = [0.312, 0.345]
[case.expect]
efficiency_pct = [93.0, 0.05]
det_v = [0.312, 0.0005]
