#!/usr/bin/env python3
"""Writes the results table of README.md from the last sign-off run.

Reads build/signoff/clustershare/spec/table.md, which `signoff run signoff/clustershare.toml` (make test)
leaves, and replaces the part of README.md between the markers RESULTS-BEGIN and RESULTS-END with that
table, headed by the run that made it (date, commit, command). Run it after `make test`:
    python3 doc/results.py
"""
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/clustershare/spec/table.md"
README = ROOT / "README.md"
BEGIN, END = "<!-- RESULTS-BEGIN -->", "<!-- RESULTS-END -->"


def main():
    if not TABLE.is_file():
        sys.exit(f"{TABLE} is missing: run `make test` first")
    table = TABLE.read_text().strip()
    if not table.startswith("| Row"):
        sys.exit(f"{TABLE} does not hold a table")
    stamp = datetime.datetime.fromtimestamp(TABLE.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    head = (f"Made by `python3 doc/results.py` from the run `make test` (`signoff run "
            f"signoff/clustershare.toml`) of {stamp:%Y-%m-%d %H:%M} UTC on commit {commit}, "
            f"schematic netlists (the cluster is not drawn yet).")
    text = README.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    pre, rest = text.split(BEGIN, 1)
    _, post = rest.split(END, 1)
    README.write_text(f"{pre}{BEGIN}\n{head}\n\n{table}\n{END}{post}")


if __name__ == "__main__":
    main()
