#!/usr/bin/env python3
"""Tests of the model's fits and predictions (model/): known answers from tests/cases/model.toml, the
worst of several outputs in either order, and inputs that must fail."""
import json
import os
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench         # noqa: E402
import decks         # noqa: E402
import slice_model as model  # noqa: E402
import table         # noqa: E402

with open(ROOT / "tests" / "cases" / "model.toml", "rb") as f:
    CASES = tomllib.load(f)

# Cases that fail because the model is wrong and whose fix is not settled yet: test name and reason.
LISTED_MISSES = {}


def near(test, value, expected, what):
    target, tolerance = expected
    test.assertLessEqual(abs(value - target), tolerance, f"{what} = {value}, expected {target} +- {tolerance}")


def di_parameters(r_det=None):
    d = CASES["di"]
    return dict(di=dict(i_spec=d["i_spec"], v_p=d["v_p"], slope=d["slope"]), ut=d["ut"],
                r_det=r_det if r_det is not None else d["r_det"])


def chain_parameters():
    c = CASES["chain"]
    p = di_parameters(c["r_det"])
    p.update(v_int0={"high": c["v_int0"], "low": c["v_int0"]}, clamp=c["clamp"],
             follower=c["follower"], follower_slope=c["follower_slope"], gain=c["gain"],
             static_gain=c["static_gain"], dark_level=c["dark_level"], out_sat=c["out_sat"],
             c_int={"high": c["c_high"], "low": c["c_low"]}, temp=c["temp"],
             noise=dict(track_csh_uv=100.0, cr_release_uv=200.0, transfer_uv=150.0))
    return p


class InjectionDevice(unittest.TestCase):
    def test_operating_points(self):
        p = di_parameters()
        for point in CASES["di"]["point"]:
            i_di = model.di_operating(point["iph"], p)
            near(self, i_di, (point["idi"], point["idi"] * 1e-5), f"I_DI at {point['iph']}")
            gm = model.di_gm(i_di, p["di"]["i_spec"], p["di"]["slope"], p["ut"])
            near(self, gm, (point["gm"], point["gm"] * 1e-4), f"gm at {point['iph']}")
            near(self, model.efficiency(point["iph"], p), (point["eta"], 2e-6), f"eta at {point['iph']}")
            if "eta_sig" in point:
                near(self, model.signal_efficiency(point["iph"], p), (point["eta_sig"], 2e-6),
                     f"eta_sig at {point['iph']}")

    def test_vdet_inverts_the_law(self):
        p = di_parameters()
        for point in CASES["di"]["point"]:
            v = model.di_vdet(point["idi"], p["di"]["i_spec"], p["di"]["v_p"], p["di"]["slope"], p["ut"])
            near(self, v, (point["vdet"], 2e-6), f"V_det at {point['idi']}")

    def test_fit_recovers_the_law(self):
        d = CASES["di"]
        v = np.linspace(0.12, 0.36, 12)
        i = model.di_current(v, d["i_spec"], d["v_p"], d["slope"], d["ut"])
        fit = model.fit_di(v, i, d["ut"])
        near(self, fit["i_spec"], (d["i_spec"], d["i_spec"] * 1e-4), "i_spec")
        near(self, fit["v_p"], (d["v_p"], 1e-5), "v_p")
        near(self, fit["slope"], (d["slope"], 1e-5), "slope")

    def test_fit_refuses_bad_points(self):
        d = CASES["di"]
        v = np.linspace(0.12, 0.36, 6)
        i = model.di_current(v, d["i_spec"], d["v_p"], d["slope"], d["ut"])
        with self.assertRaises(ValueError):
            model.fit_di(v[:3], i[:3], d["ut"])
        with self.assertRaises(ValueError):
            model.fit_di(v, np.where(np.arange(6) == 2, 0.0, i), d["ut"])
        with self.assertRaises(ValueError):
            model.fit_di(v[::-1], i, d["ut"])          # the node rising with current: a swapped sign


class Fits(unittest.TestCase):
    def ramp(self):
        c = CASES["capacitance"]
        t = np.arange(0, c["t_end"] + 1e-12, 10e-9)
        since = np.clip(t - c["t_open"], 0, None)
        current = c["current"] * (1 + c["current_rise"] * since / c["rise_time"])
        charge = c["current"] * (since + c["current_rise"] * since ** 2 / (2 * c["rise_time"]))
        v = np.where(t < c["t_open"], c["reset_level"],
                     c["reset_level"] + c["pedestal"] * (1 - 0.5 * np.exp(-since / 20e-9)) - charge / c["c"])
        return t, v, current

    def test_capacitance(self):
        c = CASES["capacitance"]
        t, v, current = self.ramp()
        cap, v0 = model.fit_capacitance(t, v, current, c["t_open"], c["t_end"], c["settle"], c["drop"])
        near(self, cap, c["expect_c"], "C")
        near(self, v0, c["expect_v0"], "V_INT0")

    def test_capacitance_refuses_rising_int(self):
        c = CASES["capacitance"]
        t, v, current = self.ramp()
        with self.assertRaises(ValueError):
            model.fit_capacitance(t, 2.2 - v, current, c["t_open"], c["t_end"], c["settle"], c["drop"])
        with self.assertRaises(ValueError):
            model.fit_capacitance(t, v, current, c["t_end"] + 1e-6, c["t_end"] + 2e-6, c["settle"], c["drop"])

    def test_follower(self):
        f = CASES["follower"]
        v = np.linspace(0.3, 1.1, 200)
        coefficients, error = model.fit_follower(v, np.polyval(f["coefficients"], v), f["low"], f["high"])
        self.assertLess(error, 1e-9)
        for got, want in zip(coefficients, f["coefficients"]):
            near(self, got, (want, 1e-7), "follower coefficient")
        with self.assertRaises(ValueError):
            model.fit_follower(v, v, 1.2, 1.5)

    def euler(self, c, t_end, step=1e-9):
        """INT under the clamp by forward Euler, apart from the model's closed form."""
        t = np.arange(0, t_end, step)
        v = np.empty_like(t)
        v[0] = c["v_int0"]
        for n in range(1, len(t)):
            clamp = 1e-9 * np.exp((c["v_c"] - v[n - 1]) / c["k"])
            v[n] = v[n - 1] - (c["current"] - clamp) * step / c["c"]
        return t, v

    def test_clamp_fit(self):
        c = CASES["clamp"]
        t, v = self.euler(c, 40e-6, 2e-9)
        current = np.full_like(t, c["current"])
        v_c, k = model.fit_clamp(t, v, current, c["c"], 0, t[-1])
        near(self, v_c, (c["v_c"], 2e-3), "V_c")
        near(self, k, (c["k"], 1e-3), "k")
        # a few points far above the clamp that read 10% more current are no clamp current
        current[[500, 1500, 2500]] *= 1.1
        v_c, k = model.fit_clamp(t, v, current, c["c"], 0, t[-1])
        near(self, v_c, (c["v_c"], 2e-3), "V_c with stray points")
        near(self, k, (c["k"], 1e-3), "k with stray points")
        with self.assertRaises(ValueError):
            model.fit_clamp(t[t < 10e-6], v[t < 10e-6], np.full(np.count_nonzero(t < 10e-6), c["current"]),
                            c["c"], 0, 10e-6)

    def test_column_gain_either_order(self):
        col = CASES["column"]
        for transfers in (col["transfers"], col["transfers"][::-1]):
            gain, offset = model.column_gain(transfers)
            near(self, gain, col["expect_gain"], "column gain")
            near(self, offset, col["expect_offset"], "transfer offset")

    def test_column_gain_refuses(self):
        col = CASES["column"]
        with self.assertRaises(ValueError):
            model.column_gain(col["transfers"][:1])
        with self.assertRaises(ValueError):
            model.column_gain([col["transfers"][0], col["transfers"][0]])
        with self.assertRaises(ValueError):
            model.column_gain([col["transfers"][0], [1.0, float("nan"), 1.2, 1.1, 0.0]])


class Prediction(unittest.TestCase):
    def test_capacity(self):
        near(self, model.capacity_me(chain_parameters()), CASES["chain"]["expect_capacity_me"], "capacity_me")

    def test_capacity_follows_c_high(self):
        p = chain_parameters()
        p["c_int"]["high"] *= 2
        near(self, model.capacity_me(p), [2 * CASES["chain"]["expect_capacity_me"][0], 0.01], "capacity_me")

    def test_cg_ratio(self):
        p = chain_parameters()
        near(self, model.cg_ratio(p), CASES["chain"]["expect_cg_ratio"], "cg_ratio")
        p["c_int"]["high"], p["c_int"]["low"] = p["c_int"]["low"], p["c_int"]["high"]
        near(self, model.cg_ratio(p), (0.5, 1e-6), "cg_ratio with the ranges swapped")

    def test_clamp_trajectory(self):
        c = CASES["clamp"]
        p = chain_parameters()
        p.update(clamp=dict(v_c=c["v_c"], k=c["k"]), v_int0={"high": c["v_int0"]}, c_int={"high": c["c"]})
        near(self, model.v_int(c["current"], 1e-3, "high", p), c["expect_floor"], "floor")
        t, v = Fits().euler(c, max(c["times"]) + 1e-8)
        for when in c["times"]:
            near(self, model.v_int(c["current"], when, "high", p), (np.interp(when, t, v), 5e-4),
                 f"V_INT at {when}")

    def test_output_falls_with_light_and_clips(self):
        p = chain_parameters()
        dark, lit = model.out(0.0, 6e-6, "high", p), model.out(50e-9, 6e-6, "high", p)
        near(self, dark - lit, (0.9 * 50e-9 * 6e-6 / 1.5e-12, 1e-5), "signal at 50 nA, 6 us")
        self.assertEqual(model.out(1e-6, 100e-6, "high", p), p["out_sat"])

    def test_budget_signs(self):
        p = chain_parameters()
        p["r_det"] = CASES["di"]["r_det"]
        b = model.budget(1e-9, 6e-6, "high", p)
        near(self, b["injection"], CASES["chain"]["expect_injection_v"], "injection")
        near(self, b["dark_current"], CASES["chain"]["expect_dark_current_v"], "dark current")
        self.assertEqual(b["static_gain"], 0.0)

    def test_noise(self):
        n = model.noise_uv(chain_parameters())
        near(self, n["int_ktc"], CASES["chain"]["expect_int_ktc_uv"], "kT/C on INT")
        near(self, n["total"], (np.sqrt(n["int_ktc"] ** 2 + 100 ** 2 + 200 ** 2 + 150 ** 2), 1e-9), "total")

    def test_agreement_takes_the_worst_in_either_order(self):
        a = CASES["agreement"]
        for outputs in (a["outputs"], a["outputs"][::-1], [2 * a["predicted"] - v for v in a["outputs"]]):
            near(self, model.agreement(a["predicted"], outputs, a["swing"]), a["expect_pct"], "error_pct_fs")

    def test_agreement_refuses(self):
        with self.assertRaises(ValueError):
            model.agreement(0.9, [], 0.7)
        with self.assertRaises(ValueError):
            model.agreement(0.9, [0.9, float("nan")], 0.7)
        with self.assertRaises(ValueError):
            model.agreement(0.9, [0.9], 0.0)


class Inputs(unittest.TestCase):
    def test_current_range(self):
        for text, want in (("10p:50n", (1e-11, 5e-8)), ("2.5e-9:1u", (2.5e-9, 1e-6))):
            for got, expected in zip(table.current_range(text), want):
                near(self, got, (expected, expected * 1e-12), text)
        for bad in ("10p-50n", "50n:10p", "10x:50n", "", "0:1n", "10p:50n:1u", "1n:2u"):
            with self.assertRaises(ValueError, msg=bad):
                table.current_range(bad)

    def test_make_model_rejects_a_garbled_current(self):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "table.py"), "--check", "10p-50n"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)
        self.assertIn("LOW:HIGH", done.stderr)

    def test_parameters_missing_a_key(self):
        p = chain_parameters()
        p.update(dark_terms=dict(vcm=1.1, rst1=0.0, bp=0.0, cr=0.0), swing_measured=0.7)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.json"
            path.write_text(json.dumps(p))
            self.assertEqual(table.load(path)["gain"], 1.0)
            del p["gain"]
            path.write_text(json.dumps(p))
            with self.assertRaises(ValueError):
                table.load(path)
            with self.assertRaises(ValueError):
                table.find_parameters(folder + "/none")

    def test_wrdata_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(decks.RunError):
                decks.load_wrdata(os.path.join(folder, "none.dat"))
            path = os.path.join(folder, "bad.dat")
            rows = "\n".join(f"{k * 1e-8:e} {1.0 if k != 5 else float('nan')}" for k in range(20))
            with open(path, "w") as f:
                f.write(" time v(out)\n" + rows + "\n")
            with self.assertRaises(decks.RunError):
                decks.load_wrdata(path)
            with open(path, "w") as f:
                f.write(" time v(out) v(cbus)\n" + "\n".join(f"{k * 1e-8:e} 1.0" for k in range(20)) + "\n")
            with self.assertRaises(decks.RunError):
                decks.load_wrdata(path)

    def test_di_points_too_few(self):
        with self.assertRaises(decks.RunError):
            bench.di_points("di_point 0 0.35 3.5e-10\ndi_point 1n 0.31 1.3e-9\n")

    def test_events_need_one_edge(self):
        t = np.arange(0, 10e-6, 10e-9)
        square = lambda t0, t1: np.where((t > t0) & (t < t1), 1.8, 0.0)   # noqa: E731
        w = dict(time=t, rst1=1.8 - square(1e-6, 5.5e-6) - square(6e-6, 20e-6), vsh1=square(1.25e-6, 5.25e-6),
                 cr=1.8 - square(6.75e-6, 20e-6), ct=square(7e-6, 7.25e-6))
        e = bench.events(w, 1.8)
        near(self, e["t_open"], (1e-6, 10e-9), "RST1 opening")
        near(self, e["t_join"], (1.25e-6, 10e-9), "the join")
        near(self, e["ts"], (5.25e-6, 10e-9), "the sample")
        near(self, e["ct1"], (7.25e-6, 10e-9), "CT falling")
        w["ct"] = w["ct"] + square(8e-6, 8.25e-6)
        with self.assertRaises(decks.RunError):
            bench.events(w, 1.8)

    def test_bench_outside_signoff(self):
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(decks.RunError):
                bench.environment()
        finally:
            os.environ.update(saved)

    def test_flatten_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as f:
                f.write("title\n.include @HEADER@\n")
            with self.assertRaises(decks.RunError):
                decks.flatten(deck, {})
            with open(deck, "w") as f:
                f.write("title\n.include benches/none.inc\n")
            with self.assertRaises(decks.RunError):
                decks.flatten(deck, {})


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1 if "-q" not in sys.argv else 0,
                           argv=[a for a in sys.argv if a != "-q"]).result
    failed = [str(test).split()[0] for test, _ in result.failures + result.errors]
    misses = [name for name in failed if name in LISTED_MISSES]
    for name in misses:
        print(f"listed miss: {name}: {LISTED_MISSES[name]}")
    sys.exit(1 if set(failed) - set(misses) else 0)
