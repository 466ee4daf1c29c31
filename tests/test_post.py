#!/usr/bin/env python3
"""Tests of benches/post.py: known answers on synthetic waveforms, and inputs that must fail."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))
import post      # noqa: E402
import wavegen   # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCHES = ["readout", "ranges", "linearity", "injection", "offset", "overload", "powerup", "array"]

# Cases that fail because post.py is wrong and whose fix is not settled yet: test name and reason.
# They are run and printed, and do not fail the target.
LISTED_MISSES = {}


def run_post(bench, folder):
    """Run post.py as signoff does; return its exit code, its figures and everything it printed."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def cases(bench):
    return wavegen.load_cases(CASES / f"{bench}.toml")


class KnownAnswers(unittest.TestCase):
    """Every case of tests/cases: each figure that it expects, within its tolerance, or for a case with
    `fails`, a non-zero exit that prints that reason."""

    def check_case(self, case):
        with tempfile.TemporaryDirectory() as folder:
            wavegen.generate(case, Path(folder) / f"{case['bench']}.dat")
            code, figures, printed = run_post(case["bench"], folder)
        if "fails" in case:
            self.assertNotEqual(code, 0, printed)
            self.assertIn(case["fails"], printed)
            return
        self.assertEqual(code, 0, printed)
        for name, (value, tolerance) in case["expect"].items():
            self.assertIn(name, figures, printed)
            self.assertLessEqual(abs(figures[name] - value), tolerance,
                                 f"{name} = {figures[name]}, expected {value} +- {tolerance}")


def add_known_answer_tests():
    for bench in BENCHES:
        for case in cases(bench):
            def test(self, case=case):
                self.check_case(case)
            setattr(KnownAnswers, f"test_{bench}_{case['name']}", test)


add_known_answer_tests()


class BadInputs(unittest.TestCase):
    """A missing file, a missing column or a garbled line must end post.py with a non-zero exit."""

    # Besides CT (every bench's events), the column that each bench's figures are made of.
    FIGURE_COLUMN = {"readout": "v(xdut.xclu.xcore.int)", "ranges": "v(out)", "linearity": "v(out)",
                     "injection": "v(xdut.xclu.xcore.int)", "offset": "v(out)", "overload": "v(out)",
                     "powerup": "i(vdgnd)", "array": "v(vdump_far)"}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        for bench in BENCHES:
            good = [case for case in cases(bench) if "fails" not in case]
            wavegen.generate(good[0], Path(cls.folder.name) / f"{bench}.dat")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write_case(self, bench, folder):
        path = Path(folder) / f"{bench}.dat"
        path.write_text((Path(self.folder.name) / f"{bench}.dat").read_text())
        return path

    def assert_fails(self, bench, folder, what):
        code, figures, printed = run_post(bench, folder)
        self.assertNotEqual(code, 0, f"{bench} with {what} exited 0 and printed:\n{printed}")

    def edit_line(self, path, edit):
        """Apply edit to the line in the middle of the file's data."""
        lines = path.read_text().splitlines(keepends=True)
        middle = len(lines) // 2
        lines[middle] = edit(lines[middle])
        path.write_text("".join(lines))

    def test_missing_file(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                self.assert_fails(bench, folder, "no waveform file")

    def test_missing_column(self):
        for bench in BENCHES:
            for column in ("v(ct)", self.FIGURE_COLUMN[bench]):
                with self.subTest(bench=bench, column=column), tempfile.TemporaryDirectory() as folder:
                    path = self.write_case(bench, folder)
                    rows = [line.split() for line in path.read_text().splitlines()]
                    drop = rows[0].index(column)
                    path.write_text("\n".join(" ".join(r[:drop] + r[drop + 1:]) for r in rows) + "\n")
                    self.assert_fails(bench, folder, f"no {column} column")

    def test_text_in_a_line(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                path = self.write_case(bench, folder)
                self.edit_line(path, lambda line: line.replace("e-", "x-", 1))
                self.assert_fails(bench, folder, "a word in a line")

    def test_short_line(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                path = self.write_case(bench, folder)
                self.edit_line(path, lambda line: " ".join(line.split()[:-2]) + "\n")
                self.assert_fails(bench, folder, "a line cut short")

    def test_not_a_number(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                path = self.write_case(bench, folder)
                column = path.read_text().split("\n", 1)[0].split().index("v(out)")

                def nan(line):
                    fields = line.split()
                    fields[column] = "nan"
                    return " ".join(fields) + "\n"
                self.edit_line(path, nan)
                self.assert_fails(bench, folder, "nan in a line")

    def test_time_out_of_order(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                path = self.write_case(bench, folder)
                lines = path.read_text().splitlines(keepends=True)
                middle = len(lines) // 2
                lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
                path.write_text("".join(lines))
                self.assert_fails(bench, folder, "two lines out of time order")


class Crossings(unittest.TestCase):
    """Edges of a control signal: rising and falling kept apart, and interpolated."""

    def test_rising_and_falling(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        x = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
        self.assertTrue(np.allclose(post.crossings(t, x, 0.9, True), [1.5]))
        self.assertTrue(np.allclose(post.crossings(t, x, 0.9, False), [3.5]))

    def test_level_between_points(self):
        t = np.array([0.0, 1.0, 2.0])
        x = np.array([0.0, 0.6, 1.8])
        self.assertTrue(np.allclose(post.crossings(t, x, 0.9, True), [1.25]))
        self.assertEqual(len(post.crossings(t, x, 0.9, False)), 0)


def main():
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=1 if "-q" in sys.argv else 2).run(suite)
    failed = {test.id().rsplit(".", 1)[-1] for test, _ in result.failures + result.errors}
    listed = sorted(failed & LISTED_MISSES.keys())
    real = sorted(failed - LISTED_MISSES.keys())
    passed = result.testsRun - len(failed)
    print("listed misses of post.py:", "none" if not LISTED_MISSES else "")
    for name, reason in sorted(LISTED_MISSES.items()):
        state = "fails" if name in listed else "passes now"
        print(f"  {name} ({state}): {reason}")
    print(f"post: {passed} passed, {len(failed)} failed")
    return 1 if real else 0


if __name__ == "__main__":
    sys.exit(main())
