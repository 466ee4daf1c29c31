#!/usr/bin/env python3
"""The model over the input range: output, error budget and noise, from a model bench run's model.json.

    python3 model/table.py RUN_FOLDER CURRENTS [RANGE]

CURRENTS is LOW:HIGH with SPICE suffixes (10p:50n); RANGE is high (default) or low.
"""
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slice_model as model  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
T_INT = 6e-6
POINTS_PER_DECADE = 2


def current(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnum]?)(?:A)?\s*", text)
    if not match:
        raise ValueError(f"'{text}' is not a current (examples: 10p, 2.5n, 1e-8)")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def current_range(text):
    """LOW:HIGH as two currents, LOW below HIGH, both above zero and at most 1 uA."""
    parts = text.split(":")
    if len(parts) != 2:
        raise ValueError(f"CURRENT must be LOW:HIGH (for example 10p:50n), not '{text}'")
    low, high = current(parts[0]), current(parts[1])
    if not 0 < low < high <= 1e-6:
        raise ValueError(f"CURRENT must run upwards from above 0 to at most 1u, not '{text}'")
    return low, high


def log_points(low, high):
    decades = math.log10(high / low)
    count = max(2, int(math.ceil(decades * POINTS_PER_DECADE)) + 1)
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def find_parameters(folder):
    """model.json in a model run folder (signoff sim --out FOLDER), or the file itself."""
    if os.path.isfile(folder):
        return folder
    found = [os.path.join(base, "model.json") for base, _, files in os.walk(folder) if "model.json" in files]
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} model.json files, one expected")
    return found[0]


def load(path):
    with open(path) as f:
        p = json.load(f)
    for key in ("di", "r_det", "c_int", "v_int0", "follower", "gain", "static_gain", "dark_level",
                "out_sat", "noise", "dark_terms", "swing_measured"):
        if key not in p:
            raise ValueError(f"{path}: no '{key}'")
    return p


def si(value, unit):
    for scale, prefix in ((1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def main(argv):
    if len(argv) == 3 and argv[1] == "--check":
        current_range(argv[2])
        return
    if len(argv) not in (3, 4):
        raise ValueError("usage: table.py RUN_FOLDER LOW:HIGH [high|low]")
    path = find_parameters(argv[1])
    low, high = current_range(argv[2])
    rng = argv[3] if len(argv) == 4 else "high"
    if rng not in ("high", "low"):
        raise ValueError(f"RANGE must be high or low, not '{rng}'")
    p = load(path)
    fs = p["swing_measured"]
    pct = 100 / fs

    print(f"Parameters: {path}")
    print(f"  model bench at {p['corner']}, commit {p.get('commit', 'unknown')}, {p['temp']:g} C")
    print(f"  C_high {p['c_int']['high'] * 1e12:.4f} pF, C_low {p['c_int']['low'] * 1e12:.4f} pF, "
          f"follower gain {p['follower_slope']:.4f}, column gain {p['gain']:.4f} "
          f"(at rest {p['static_gain']:.4f}), R_d {p['r_det'] / 1e9:.3g} GOhm, "
          f"dark current {model.dark_current(p) * 1e12:.0f} pA")
    print(f"  full swing {fs:.4f} V; dark level {p['dark_level']:.4f} V: VCM {p['dark_terms']['vcm']:.4f} V, "
          f"RST1 {p['dark_terms']['rst1'] * 1e3:+.2f} mV, BP {p['dark_terms']['bp'] * 1e3:+.2f} mV, "
          f"CR {p['dark_terms']['cr'] * 1e3:+.2f} mV at OUT")
    print(f"  capacity {model.capacity_me(p):.3f} Me-, cg_ratio {model.cg_ratio(p):.4f}")
    print()
    print(f"{rng} range, {T_INT * 1e6:g} us. Errors in % of full swing, + where OUT falls further than an "
          f"ideal chain's: injection efficiency, the detector's shunt current, static gain, settling")
    head = f"{'I':>9} {'eta':>8} {'eta_sig':>8} {'V_INT':>7} {'OUT':>7} {'signal':>9} " \
           f"{'inject':>7} {'shunt':>7} {'gain':>7} {'settle':>7}"
    print(head)
    dark_out = model.out(0.0, T_INT, rng, p)
    for i_ph in log_points(low, high):
        b = model.budget(i_ph, T_INT, rng, p)
        out = model.out(i_ph, T_INT, rng, p)
        print(f"{si(i_ph, 'A'):>9} {model.efficiency(i_ph, p) * 100:7.2f}% "
              f"{model.signal_efficiency(i_ph, p) * 100:7.2f}% {model.v_int(i_ph, T_INT, rng, p):7.4f} "
              f"{out:7.4f} {si(dark_out - out, 'V'):>9} {b['injection'] * pct:+7.3f} "
              f"{b['dark_current'] * pct:+7.3f} {b['static_gain'] * pct:+7.3f} {b['settling'] * pct:+7.3f}")
    print()
    n = model.noise_uv(p)
    print(f"Read noise at OUT (uV rms): kT/C on INT {n['int_ktc']:.1f}, on Csh {n['csh_ktc']:.1f} "
          f"(.noise across Csh1), CR release {n['cr_release']:.1f} and transfer {n['transfer']:.1f} "
          f"(.noise); total {n['total']:.1f}, an estimate from .noise")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError, json.JSONDecodeError) as failure:
        print(f"make model: {failure}", file=sys.stderr)
        sys.exit(2)
