#!/usr/bin/env python3
"""Tests of flow/figures.py on the reports of tests/cases/flow.toml."""
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
with open(ROOT / "tests" / "cases" / "flow.toml", "rb") as file:
    CASES = tomllib.load(file)["case"]


def run_figures(case, folder):
    """Write the case's files (those it has) and run figures.py; return its exit code, figures and output."""
    paths = []
    for key, name in (("timing", "timing.rpt"), ("drc", "5_route_drc.rpt"), ("route_log", "5_2_route.log")):
        path = Path(folder) / name
        if key in case:
            path.write_text(case[key])
        paths.append(str(path))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *paths], capture_output=True,
                          text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


class Figures(unittest.TestCase):
    pass


def add_tests():
    for case in CASES:
        def test(self, case=case):
            with tempfile.TemporaryDirectory() as folder:
                code, figures, printed = run_figures(case, folder)
            if "fails" in case:
                self.assertNotEqual(code, 0, f"{case['fails']}, yet it exited 0:\n{printed}")
                self.assertEqual(figures, {}, f"{case['fails']}, yet it printed figures")
            else:
                self.assertEqual(code, 0, printed)
                self.assertEqual(set(figures), set(case["expect"]), printed)
                for name, value in case["expect"].items():
                    self.assertAlmostEqual(figures[name], value, places=6, msg=name)
        setattr(Figures, f"test_{case['name']}", test)


add_tests()

if __name__ == "__main__":
    unittest.main()
