"""Clustershare's error and noise model: the slice as a chain of equations with fitted parameters.

    I_DI     = I + V_det(I_DI) / R_d                       DI current: photocurrent plus detector shunt
    gm       = -dI_DI/dV_det  (EKV fit of the DI device)    at I_DI, not at I
    eta      = gm R_d / (1 + gm R_d)
    V_INT    = V_INT0 - (eta_sig I + I_dark) t / C_range    eta_sig: mean of eta from 0 to I
               until the clamp's current I_c exp((V_c - V_INT) / k) takes over near its floor
    V_S      = S(V_INT) + dV_bp                             follower polynomial, bottom-plate pedestal
    OUT      = D - G (S(V_INT0,high) - S(V_INT))             D: dark level, G: column gain
               clipped at the saturated output

Parameters are a plain dict (JSON), made by model/bench.py from block runs at one corner.
"""
import math
import os
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from post import line_departure  # noqa: E402  (the readout bench's own definition of capacity)

Q_E = 1.602176634e-19
K_B = 1.380649e-23
CLAMP_REFERENCE = 1e-9


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


# ---- DI device ----

def di_current(v_det, i_spec, v_p, slope, ut):
    """EKV forward current of the DI device in saturation, against its source (the detector node)."""
    x = (v_p - np.asarray(v_det, dtype=float)) / (2 * slope * ut)
    return i_spec * np.logaddexp(0, x) ** 2


def di_vdet(i_di, i_spec, v_p, slope, ut):
    """The detector node at DI current i_di: the EKV law inverted."""
    root = np.sqrt(np.asarray(i_di, dtype=float) / i_spec)
    return v_p - 2 * slope * ut * (root + np.log(-np.expm1(-root)))


def di_gm(i_di, i_spec, slope, ut):
    """-dI/dV_det at current i_di: the DI device's source transconductance, which the detector sees."""
    root = np.sqrt(np.asarray(i_di, dtype=float) / i_spec)
    return i_spec * root * -np.expm1(-root) / (slope * ut)


def fit_di(v_det, i_di, ut):
    """Weak-to-moderate inversion fit of I_DI(V_det) on a log scale: (i_spec, v_p, slope)."""
    v_det, i_di = np.asarray(v_det, float), np.asarray(i_di, float)
    if len(v_det) != len(i_di) or len(v_det) < 4:
        raise ValueError("fit_di: at least four points of V_det and I_DI are needed")
    if np.any(i_di <= 0) or not np.all(np.isfinite(v_det)):
        raise ValueError("fit_di: every current must be positive and every voltage a number")
    if np.any(np.diff(v_det[np.argsort(i_di)]) >= 0):
        raise ValueError("fit_di: the detector node must fall as the DI current rises")

    def residual(p):
        return np.log(di_current(v_det, math.exp(p[0]), p[1], p[2], ut)) - np.log(i_di)

    start = [math.log(np.max(i_di)), float(np.min(v_det)), 1.2]
    fit = optimize.least_squares(residual, start, bounds=([-60, -2, 0.5], [0, 3, 3]))
    if not fit.success:
        raise ValueError(f"fit_di: {fit.message}")
    return dict(i_spec=math.exp(fit.x[0]), v_p=float(fit.x[1]), slope=float(fit.x[2]),
                rms_log_error=float(np.sqrt(np.mean(fit.fun ** 2))))


def di_operating(i_ph, p):
    """DI current that carries the photocurrent and the detector's shunt current V_det / R_d."""
    d = p["di"]
    ut = p["ut"]

    def balance(i_di):
        return i_di - i_ph - di_vdet(i_di, d["i_spec"], d["v_p"], d["slope"], ut) / p["r_det"]

    low = max(i_ph, 1e-18)
    high = i_ph + 2.0 / p["r_det"]
    if balance(low) >= 0:
        return low
    return optimize.brentq(balance, low, high, xtol=1e-18, rtol=1e-12)


def efficiency(i_ph, p):
    """Small-signal injection efficiency at photocurrent i_ph: gm R_d / (1 + gm R_d), gm at I_DI."""
    d = p["di"]
    gm = di_gm(di_operating(i_ph, p), d["i_spec"], d["slope"], p["ut"])
    return gm * p["r_det"] / (1 + gm * p["r_det"])


def signal_efficiency(i_ph, p):
    """Share of i_ph that reaches INT above the dark current: the mean of eta from 0 to i_ph, which is
    what the injection bench measures (dark subtracted)."""
    if i_ph <= 0:
        return efficiency(0.0, p)
    return (di_operating(i_ph, p) - di_operating(0.0, p)) / i_ph


def dark_current(p):
    """The detector's shunt current with no light, V_det / R_d, carried by the DI into INT."""
    return di_operating(0.0, p)


# ---- fits of the transient block runs ----

def fit_capacitance(t, v_int, i_di, t_start, t_end, settle, drop):
    """INT against the charge that the DI delivered since the pixel joined INT at t_start: (C, V_INT0).

    The straight line is fitted from t_start + settle until INT has fallen by drop (or t_end); its
    intercept at zero charge is INT where the integration starts, the pedestals of RST1's opening and of
    the join included."""
    t, v_int, i_di = (np.asarray(a, float) for a in (t, v_int, i_di))
    after = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(after) < 5:
        raise ValueError("fit_capacitance: the run ends before the integration starts")
    tq, vq, iq = t[after], v_int[after], i_di[after]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(tq) * (iq[1:] + iq[:-1]) / 2)])
    start = np.interp(t_start + settle, tq, vq)
    window = (tq >= t_start + settle) & (vq >= start - drop)
    if np.count_nonzero(window) < 5:
        raise ValueError("fit_capacitance: too few points on the straight part")
    if charge[window][-1] - charge[window][0] <= 0:
        raise ValueError("fit_capacitance: no charge reached INT")
    slope, intercept = np.polyfit(charge[window], vq[window], 1)
    if slope >= 0:
        raise ValueError("fit_capacitance: INT does not fall with charge")
    return -1.0 / slope, float(intercept)


def fit_clamp(t, v_int, i_di, c, t_start, t_end, share=0.05):
    """The INT clamp's current against INT, from a run that drives INT into it: (V_c, k) of
    I_clamp = 1 nA exp((V_c - V_INT) / k). The clamp takes what the DI delivers and INT's capacitance
    does not: I_clamp = I_DI + C dV_INT/dt, fitted where it exceeds share x I_DI."""
    t, v_int, i_di = (np.asarray(a, float) for a in (t, v_int, i_di))
    window = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(window) < 10:
        raise ValueError("fit_clamp: too few points")
    tw, vw, iw = t[window], v_int[window], i_di[window]
    i_clamp = iw + c * np.gradient(vw, tw)
    # Only the run's tail where the clamp stays above share: higher up, C dV/dt's own error (uneven steps,
    # INT's nonlinear capacitance) makes a few per cent of the DI's current that is no clamp current.
    below = np.nonzero(i_clamp <= share * iw)[0]
    taken = np.zeros(len(tw), dtype=bool)
    taken[(below[-1] + 1 if len(below) else 0):] = True
    if np.count_nonzero(taken) < 5 or np.ptp(vw[taken]) < 0.01:
        raise ValueError("fit_clamp: INT did not reach the clamp")
    slope, intercept = np.polyfit(vw[taken], np.log(i_clamp[taken] / CLAMP_REFERENCE), 1)
    if slope >= 0:
        raise ValueError("fit_clamp: the clamp's current does not rise as INT falls")
    k = -1.0 / slope
    return float(k * intercept), float(k)


def fit_follower(v_int, v_s, low, high, order=3):
    """Polynomial of the tracked sample (T - B) against INT between low and high."""
    v_int, v_s = np.asarray(v_int, float), np.asarray(v_s, float)
    window = (v_int >= low) & (v_int <= high)
    if np.count_nonzero(window) < 3 * (order + 1):
        raise ValueError("fit_follower: too few points in INT's range")
    coeffs = np.polyfit(v_int[window], v_s[window], order)
    error = np.max(np.abs(np.polyval(coeffs, v_int[window]) - v_s[window]))
    return [float(c) for c in coeffs], float(error)


def column_gain(transfers):
    """The column's gain from two or more transfers, each (OUT after CR, OUT read, VREF, CBUS, T - B held):
    (G, offset).

    A transfer moves Csh (VREF - CBUS - (T - B)) onto Cf, so OUT falls from its level after CR by
    G (VREF - CBUS - (T - B)) plus an offset from the transfer switches' own charge, the same for every
    transfer. G is the slope of that fall against the drive, fitted over the transfers, and the offset is
    the fall at zero drive."""
    rows = np.asarray(transfers, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5 or rows.shape[0] < 2:
        raise ValueError("column_gain: two or more transfers of five values each are needed")
    if not np.all(np.isfinite(rows)):
        raise ValueError("column_gain: a value that is not a number")
    fall = rows[:, 0] - rows[:, 1]
    drive = rows[:, 2] - rows[:, 3] - rows[:, 4]
    if np.ptp(drive) < 0.05:
        raise ValueError("column_gain: the transfers' drives are too close to give a gain")
    gain, offset = np.polyfit(drive, fall, 1)
    return float(gain), float(offset)


# ---- prediction ----

def follower(v_int, p):
    return np.polyval(p["follower"], v_int)


def integrated_charge(i_ph, t, p):
    """Charge on INT after t: (eta_sig I + I_dark) t."""
    return (signal_efficiency(i_ph, p) * i_ph + dark_current(p)) * t


def v_int(i_ph, t, rng, p):
    """INT after integrating i_ph for t in range rng ('high' or 'low').

    C dV/dt = -(a - b exp(-V/k)), a the DI's current and b exp(-V/k) the clamp's, integrates to
    V = k ln((b + (a exp(V_INT0/k) - b) exp(-a t / (k C))) / a): the straight fall of
    V_INT0 - a t / C while the clamp is off, which settles at the floor k ln(b / a)."""
    a = integrated_charge(i_ph, 1.0, p)
    k = p["clamp"]["k"]
    log_b = math.log(CLAMP_REFERENCE) + p["clamp"]["v_c"] / k
    start = math.log(a) + p["v_int0"][rng] / k
    if start <= log_b:
        raise ValueError("v_int: INT starts below its clamp's floor")
    rest = start + math.log(-math.expm1(log_b - start)) - a * t / (k * p["c_int"][rng])
    return k * (np.logaddexp(log_b, rest) - math.log(a))


def out(i_ph, t, rng, p):
    """The column output of a pixel read after integrating i_ph for t."""
    reference = follower(p["v_int0"]["high"], p)
    level = p["dark_level"] - p["gain"] * (reference - follower(v_int(i_ph, t, rng, p), p))
    return max(level, p["out_sat"])


def dark_level_from_run(out_read, t_int, p):
    """Dark level D (no charge, high range) from a dark read after t_int: the shunt current's drop, as
    the model has it, is added back."""
    drop = follower(p["v_int0"]["high"], p) - follower(v_int(0.0, t_int, "high", p), p)
    return out_read + p["gain"] * drop


def agreement(predicted, outputs, swing):
    """The worst distance of the transistors' outputs from the prediction, % of full swing."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0 or not np.all(np.isfinite(outputs)) or not swing > 0:
        raise ValueError("agreement: no outputs, a value that is not a number, or no swing")
    return float(np.max(np.abs(outputs - predicted)) / swing * 100)


def full_swing(p):
    return p["dark_level"] - p["out_sat"]


def capacity_me(p, i_ph=50e-9, points=4000):
    """High-range capacity as the readout bench counts it: i_ph x the integration time at which OUT leaves
    its straight line (fitted from 10% to 50% of full swing) by 0.5% of full swing, where full swing
    ends at the saturated output at that current."""
    t_full = 1.5 * full_swing(p) / (p["gain"] * p["follower_slope"] * i_ph / p["c_int"]["high"])
    t = np.linspace(0, t_full, points)
    y = np.array([out(i_ph, x, "high", p) for x in t])
    fs = y[0] - np.min(y)
    if fs <= 0:
        raise ValueError("capacity_me: no swing")
    return i_ph * line_departure(t, y, fs) / Q_E / 1e6


def conversion_gain(rng, p, i_ph=20e-9, t=10e-6):
    """uV per ke- of a lit pixel against a dark one after the same time, as the ranges bench counts it."""
    signal = out(0.0, t, rng, p) - out(i_ph, t, rng, p)
    return signal / (i_ph * t / Q_E / 1e3) * 1e6


def cg_ratio(p):
    return conversion_gain("low", p) / conversion_gain("high", p)


# ---- error budget and noise ----

def budget(i_ph, t, rng, p):
    """Signal errors at OUT (V, positive where OUT falls further than an ideal chain would) against unit
    efficiency, no dark current and a column gain of exactly Csh/Cf = 1; the pedestals of the dark level
    are constant and listed in p["dark_terms"]."""
    ideal = p["follower_slope"] * i_ph * t / p["c_int"][rng]
    eta = signal_efficiency(i_ph, p)
    return dict(
        injection=-(1 - eta) * ideal * p["gain"],
        dark_current=p["follower_slope"] * dark_current(p) * t / p["c_int"][rng] * p["gain"],
        static_gain=(p["static_gain"] - 1) * eta * ideal,
        settling=(p["gain"] - p["static_gain"]) * eta * ideal,
    )


def noise_uv(p):
    """Read noise at OUT (uV rms). kT/C on INT is taken on Cint1's share (C_low) in both ranges: RST2 stays
    closed while a high-range pixel integrates, so the split of the frozen charge keeps moving through
    RST2's channel, and the noise bench finds about kT/C_low at INT. The Csh term is the .noise across
    Csh1 as BP1 opens (kT/C with the follower's noise), and the column's terms are its .noise."""
    kt = K_B * (p["temp"] + 273.15)
    n = p["noise"]
    terms = dict(
        int_ktc=math.sqrt(kt / p["c_int"]["low"]) * p["follower_slope"] * p["gain"] * 1e6,
        csh_ktc=n["track_csh_uv"] * p["gain"],
        cr_release=n["cr_release_uv"],
        transfer=n["transfer_uv"],
    )
    terms["total"] = math.sqrt(sum(v ** 2 for v in terms.values()))
    return terms
