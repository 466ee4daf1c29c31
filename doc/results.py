#!/usr/bin/env python3
"""Writes the results tables of README.md from the last sign-off run.

Reads the spec tables that `make test` leaves (build/signoff/cluster/spec/table.md and
build/signoff/clustershare/spec/table.md) and replaces the part of README.md between the markers
RESULTS-BEGIN and RESULTS-END with them, headed by the run that made them (date and commit). Run it after
`make test`:
    python3 doc/results.py
"""
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = [
    ("The drawn cluster core alone (`signoff run signoff/cluster.toml`), extracted", "cluster"),
    ("The slice (`signoff run signoff/clustershare.toml`): the cluster core from its C-only extraction, "
     "every other block from its schematic", "clustershare"),
]
README = ROOT / "README.md"
BEGIN, END = "<!-- RESULTS-BEGIN -->", "<!-- RESULTS-END -->"


def main():
    parts, stamps = [], []
    for title, name in TABLES:
        path = ROOT / "build/signoff" / name / "spec/table.md"
        if not path.is_file():
            sys.exit(f"{path} is missing: run `make test` first")
        table = path.read_text().strip()
        if not table.startswith("| Row"):
            sys.exit(f"{path} does not hold a table")
        stamps.append(datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc))
        parts.append(f"{title}:\n\n{table}")
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    head = (f"Made by `python3 doc/results.py` from the run `make test` that ended {max(stamps):%Y-%m-%d %H:%M} "
            f"UTC on commit {commit}. In the slice's table signoff writes \"on the schematic\" because bias, refs, "
            f"ota, column_drivers and column_logic are schematic; the cluster core in every one of its rows is the "
            f"C-only extraction of the drawn cell.")
    text = README.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    pre, rest = text.split(BEGIN, 1)
    _, post = rest.split(END, 1)
    body = "\n\n".join(parts)
    README.write_text(f"{pre}{BEGIN}\n{head}\n\n{body}\n{END}{post}")


if __name__ == "__main__":
    main()
