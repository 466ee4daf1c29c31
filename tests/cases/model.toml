# Cases of the model's fits and predictions (model/slice_model.py). Each answer was worked out apart from
# the model's own code: by bisection on the EKV law with a central difference for gm, or by hand for the
# straight-line chains.

# DI device: EKV law with i_spec 0.36 uA, V_P 0.16 V, slope 1.06, U_T 25.865 mV, and a 1 GOhm detector.
# At no light the DI carries the shunt current alone (0.349 nA), which sets eta near 93% at 10 pA.
[di]
i_spec = 3.6e-7
v_p = 0.16
slope = 1.06
ut = 0.025865
r_det = 1e9

[[di.point]]
iph = 0.0
idi = 3.493558e-10
vdet = 0.349356
gm = 1.254592e-8
eta = 0.926177

[[di.point]]
iph = 1e-11
idi = 3.586264e-10
vdet = 0.348626
gm = 1.287622e-8
eta = 0.927934
eta_sig = 0.927062

[[di.point]]
iph = 1e-9
idi = 1.312264e-9
vdet = 0.312264
gm = 4.644710e-8
eta = 0.978924
eta_sig = 0.962909

[[di.point]]
iph = 5e-8
idi = 5.020346e-8
vdet = 0.203455
gm = 1.528077e-6
eta = 0.999346
eta_sig = 0.997082

# INT from a reset level of 1.1 V: RST1 opens at 1 us and lifts INT by 2 mV with a 20 ns settling tail;
# the DI current then rises from 100 nA by 50% over 5 us into 1.5 pF. The fit skips 0.2 us after opening.
[capacitance]
t_open = 1e-6
t_end = 9e-6
settle = 0.2e-6
drop = 0.5
reset_level = 1.1
pedestal = 0.002
current = 1e-7
current_rise = 0.5
rise_time = 5e-6
c = 1.5e-12
expect_c = [1.5e-12, 1.5e-15]
expect_v0 = [1.102, 1e-4]

# Follower: T - B = 0.05 V^3 - 0.1 V^2 + 0.95 V - 0.93 over INT 0.3 to 1.1 V, fitted from 0.35 V up.
[follower]
coefficients = [0.05, -0.1, 0.95, -0.93]
low = 0.35
high = 1.1

# Column: G = 0.98 and a 2 mV fall from the switches at zero drive. Each transfer is
# [OUT after CR, OUT read, VREF, CBUS, T - B held], with OUT read = OUT after CR - 0.98 drive - 0.002.
[column]
transfers = [[1.087, 1.08206, 1.215, 1.094, 0.118], [1.087, 0.87234, 1.215, 1.094, -0.096]]
expect_gain = [0.98, 1e-6]
expect_offset = [0.002, 1e-6]

# A straight chain with no dark current (R_d 1e15 Ohm): follower 0.9 V - 0.8, column gain 1, INT 1.1 V,
# dark level 1.1 V, saturated output 0.4 V (full swing 0.7 V). C_high 1.5 pF, C_low 0.75 pF. The clamp's
# V_c of -1 V keeps it off.
# Capacity: the line meets the clip at Q = 0.7 V x 1.5 pF / 0.9, and leaves it by 0.5% of full swing at
# 1.005 times that: 1.1725 pC, 7.3183 Me-. cg_ratio = C_high / C_low = 2. At 1 nA for 6 us with the DI
# case's 1 GOhm detector: injection -(1 - 0.962909) x 0.9 x 1 nA x 6 us / 1.5 pF = -0.13353 mV, dark
# current 0.9 x 0.3493558 nA x 6 us / 1.5 pF = +1.25768 mV.
[chain]
r_det = 1e15
v_int0 = 1.1
clamp = {v_c = -1.0, k = 0.03}
follower = [0.9, -0.8]
follower_slope = 0.9
gain = 1.0
static_gain = 1.0
dark_level = 1.1
out_sat = 0.4
c_high = 1.5e-12
c_low = 0.75e-12
temp = 27.0
expect_capacity_me = [7.3183, 0.005]
expect_cg_ratio = [2.0, 1e-6]
expect_injection_v = [-1.3353e-4, 2e-7]
expect_dark_current_v = [1.25768e-3, 2e-6]
# kT/C on INT: sqrt(1.380649e-23 x 300.15 / 0.75 pF) x 0.9 = 66.88 uV
expect_int_ktc_uv = [66.88, 0.02]

# The worst of four outputs against a prediction of 0.9270 V with a full swing of 0.7 V: 0.9300 V is
# 3 mV away, 0.429%, whichever order the outputs come in and on either side.
[agreement]
predicted = 0.927
swing = 0.7
outputs = [0.9262, 0.9300, 0.9265, 0.9268]
expect_pct = [0.428571, 1e-5]

# INT clamp: 1 nA exp((0.3 V - V_INT) / 30 mV) against 50 nA into 1.5 pF from 1.1 V. The floor, where the
# clamp takes all 50 nA, is 0.3 - 0.03 ln 50 = 0.182640 V. The trajectory is checked against a forward
# Euler integration of C dV/dt = -(I - I_clamp) in 1 ns steps.
[clamp]
v_c = 0.3
k = 0.03
current = 5e-8
c = 1.5e-12
v_int0 = 1.1
expect_floor = [0.182640, 1e-5]
times = [10e-6, 24e-6, 26e-6, 30e-6]
