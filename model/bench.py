#!/usr/bin/env python3
"""The model's command bench: block runs, fits, and the prediction against the whole slice."""
import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import decks  # noqa: E402
import slice_model as model  # noqa: E402
from post import Run, at, crossings  # noqa: E402  (benches/post.py, on the path through slice_model)

I_CHECK, T_CHECK = 50e-9, 6e-6          # the agreement's point: 50 nA, 6 us (TINT = 12), high range
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise decks.RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in need}


def printed(text):
    """name = value lines of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def events(w, vdd):
    """Edge times of a block run: RST1 opens twice (before the pixel joins, then after the next reset), the
    rest once; the integration runs from the join (VSH1 rising) to the sample (VSH1 falling)."""
    half = vdd / 2
    one = {}
    for name, node, rising, count in (("t_open", "rst1", False, 2), ("t_join", "vsh1", True, 1),
                                      ("ts", "vsh1", False, 1),
                                      ("cr_open", "cr", False, 1), ("ct0", "ct", True, 1),
                                      ("ct1", "ct", False, 1)):
        edges = crossings(w["time"], w[node], half, rising)
        if len(edges) != count:
            raise decks.RunError(f"{node}: {len(edges)} edges where {count} are expected")
        one[name] = float(edges[0])
    return one


def node(w, name, when):
    return float(at(w["time"], w[name], when))


def di_points(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("di_point ")]
    if len(rows) < 8:
        raise decks.RunError(f"blocks: {len(rows)} DI points, 11 expected")
    return np.array([[float(v) for v in row[1:3]] for row in rows])


def fit(env, log_text, vdd):
    """Every parameter of the model from the block runs."""
    work = env["SIGNOFF_DIR"]
    runs = {name: decks.load_wrdata(os.path.join(work, f"model_{name}.dat"))
            for name in ("dark", "gain", "ramp", "low")}
    ev = {name: events(w, vdd) for name, w in runs.items()}
    p = dict(corner=env["SIGNOFF_CORNER"], temp=float(env["SIGNOFF_TEMP"]))
    p["ut"] = model.thermal_voltage(p["temp"])

    # DI device and detector
    points = di_points(log_text)
    v_det, i_di = points[:, 0], points[:, 1]
    p["r_det"] = float(v_det[0] / i_di[0])
    p["di"] = model.fit_di(v_det, i_di, p["ut"])

    # each range's capacitance and INT's level where the pixel joins, after RST1's opening
    p["c_int"], p["v_int0"] = {}, {}
    for rng, name, drop in (("high", "ramp", 0.5), ("low", "low", 0.3)):
        w, e = runs[name], ev[name]
        c, v0 = model.fit_capacitance(w["time"], w["int"], w["i_vpix"], e["t_join"], e["ts"], 0.2e-6,
                                      drop)
        p["c_int"][rng], p["v_int0"][rng] = c, v0
    w, e = runs["ramp"], ev["ramp"]
    p["vrst"] = node(w, "vrst", e["t_open"] - 10e-9)

    # the clamp, and the follower tracked on Csh1 over INT's range down to the clamp
    track = (w["time"] > e["t_join"] + 0.2e-6) & (w["time"] < e["ts"] - 5e-9)
    v_c, k = model.fit_clamp(w["time"], w["int"], w["i_vpix"], p["c_int"]["high"], e["t_join"] + 0.2e-6,
                             e["ts"] - 5e-9)
    p["clamp"] = dict(v_c=v_c, k=k)
    p["int_floor"] = float(np.min(w["int"][track]))
    p["follower"], p["follower_fit_error"] = model.fit_follower(
        w["int"][track], (w["t1"] - w["b1"])[track], p["int_floor"] + 0.02, p["v_int0"]["high"])
    p["follower_slope"] = float(np.polyval(np.polyder(p["follower"]), p["v_int0"]["high"]))

    # bottom-plate pedestal: held T - B against tracked T - B at the sample
    pedestals = []
    for name in ("dark", "gain"):
        w, e = runs[name], ev[name]
        held = node(w, "t1", e["ct0"] - 5e-9) - node(w, "b1", e["ct0"] - 5e-9)
        tracked = node(w, "t1", e["ts"] - 2e-9) - node(w, "b1", e["ts"] - 2e-9)
        pedestals.append(held - tracked)
    p["bp_pedestal"] = float(np.mean(pedestals))

    # column gain at the end of a 250 ns CT and at rest (the 100 nA run holds CT for 1.5 us)
    transfers = {}
    for name, late in (("dark", 245e-9), ("gain", 245e-9), ("gain_rest", None)):
        w, e = runs[name.split("_")[0]], ev[name.split("_")[0]]
        before = e["ct0"] - 5e-9
        read = e["ct0"] + late if late else e["ct1"] - 50e-9
        transfers[name] = (node(w, "out", before), node(w, "out", read), node(w, "vref", before),
                           node(w, "cbus", before), node(w, "t1", before) - node(w, "b1", before))
    p["gain"], p["transfer_offset"] = model.column_gain([transfers["dark"], transfers["gain"]])
    p["static_gain"], _ = model.column_gain([transfers["dark"], transfers["gain_rest"]])

    # dark level and the saturated output, read 20 ns after CT as the slice is read
    w, e = runs["dark"], ev["dark"]
    out_dark = node(w, "out", e["ct1"] + 20e-9)
    p["dark_level"] = model.dark_level_from_run(out_dark, e["ts"] - e["t_join"], p)
    p["out_sat"] = node(runs["ramp"], "out", ev["ramp"]["ct1"] + 20e-9)
    p["swing_measured"] = out_dark - p["out_sat"]
    p["dark_terms"] = dict(
        vcm=node(w, "vcm", e["cr_open"] - 5e-9),
        rst1=p["gain"] * p["follower_slope"] * (p["v_int0"]["high"] - p["vrst"]),
        bp=p["gain"] * p["bp_pedestal"],
        cr=node(w, "out", e["ct0"] - 5e-9) - node(w, "out", e["cr_open"] - 5e-9),
    )
    for key in ("r_det", "vrst", "int_floor", "follower_slope", "bp_pedestal", "gain", "static_gain",
                "dark_level", "out_sat"):
        if not np.isfinite(p[key]):
            raise decks.RunError(f"fit: {key} is not a number")
    return p


def slice_outputs(work):
    """The transistors' OUT of the first good frame's four pixels."""
    os.environ["SIGNOFF_DIR"] = work
    try:
        run = Run("model_slice.dat")
        reads = run.good()
    except SystemExit as failure:
        raise decks.RunError(f"slice: {failure}")
    if len(reads) < 4:
        raise decks.RunError(f"slice: {len(reads)} reads under FVAL, 4 needed")
    return [run.out(s) for s in reads[:4]], [s["ts"] - s["t0"] for s in reads[:4]]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=decks.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=decks.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + ("+" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    env = environment()
    work = env["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    values = dict(HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ROOT=decks.ROOT)
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]

    # block runs and their fits
    deck = decks.write_deck(os.path.join(HERE, "blocks.sp"), "blocks.sp", work, values)
    text = decks.run_ngspice(deck, work, "blocks.log")
    if "blocks_done = 1" not in text:
        raise decks.RunError("blocks: the deck did not finish")
    if not np.isfinite(vdd):
        vdd = float(np.max(decks.load_wrdata(os.path.join(work, "model_dark.dat"))["vsh1"]))
    p = fit(env, text, vdd)

    # the .noise terms, from the noise bench's deck on the same blocks
    deck = decks.write_deck(os.path.join(decks.ROOT, "benches", "noise.sp"), "noise.sp", work, values,
                            title="Clustershare model: .noise terms of the read", prefix=includes)
    noise = printed(decks.run_ngspice(deck, work, "noise.log"))
    if noise.get("noise_ok") != 1:
        raise decks.RunError("noise: the .noise runs did not all give a figure")
    p["noise"] = {key: noise[key] for key in ("track_csh_uv", "cr_release_uv", "transfer_uv", "int_node_uv")}
    p["commit"] = commit()
    p["run"] = work
    with open(os.path.join(work, "model.json"), "w") as f:
        json.dump(p, f, indent=1)

    # the whole slice under its sequencer
    deck = decks.write_deck(os.path.join(HERE, "slice.sp"), "slice.sp", work, values)
    if "slice_done = 1" not in decks.run_ngspice(deck, work, "slice.log"):
        raise decks.RunError("slice: the deck did not finish")
    transistors, times = slice_outputs(work)
    predicted = model.out(I_CHECK, T_CHECK, "high", p)
    swing = p["swing_measured"]
    error = model.agreement(predicted, transistors, swing)
    p["agreement"] = dict(model_out=predicted, slice_out=transistors, slice_tint=times, error_pct_fs=error)
    with open(os.path.join(work, "model.json"), "w") as f:
        json.dump(p, f, indent=1)

    noise = model.noise_uv(p)
    figures = [
        ("error_pct_fs", error),
        ("capacity_me", model.capacity_me(p)),
        ("cg_ratio", model.cg_ratio(p)),
        ("model_out_v", predicted),
        ("slice_out_v", max(transistors, key=lambda v: abs(v - predicted))),
        ("full_swing_v", swing),
        ("c_high_pf", p["c_int"]["high"] * 1e12),
        ("c_low_pf", p["c_int"]["low"] * 1e12),
        ("follower_gain", p["follower_slope"]),
        ("column_gain", p["gain"]),
        ("efficiency_1na_pct", model.signal_efficiency(1e-9, p) * 100),
        ("dark_level_v", p["dark_level"]),
        ("read_noise_uv", noise["total"]),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise decks.RunError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (decks.RunError, ValueError, KeyError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
