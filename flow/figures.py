#!/usr/bin/env python3
"""Figures of the `flow` bench from the timing report of flow/report.tcl and the detailed router's output."""
import math
import re
import sys

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")


def fail(message):
    sys.exit(f"figures.py: {message}")


def read(path, what):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        fail(f"no {what}: {error}")


def timing_figures(text):
    """{(figure, corner): slack} and the antenna count; every line must be known and appear once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in SLACKS and words[1] in CORNERS:
            key = (words[0], words[1])
        elif len(words) == 2 and words[0] == "antenna_nets":
            key = ("antenna_nets",)
        else:
            fail(f"unparsed line in the timing report: {line!r}")
        try:
            value = float(words[-1])
        except ValueError:
            fail(f"unparsed value in the timing report: {line!r}")
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"no constrained path behind {line!r}")
        if key in found:
            fail(f"{' '.join(key)} twice in the timing report")
        found[key] = value
    wanted = [(figure, corner) for figure in SLACKS for corner in CORNERS] + [("antenna_nets",)]
    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        fail(f"the timing report lacks {', '.join(missing)}")
    antennas = found["antenna_nets",]
    if antennas < 0 or antennas != int(antennas):
        fail(f"antenna_nets is not a count: {antennas}")
    return found


def drc_violations(report, log):
    """The router's last count, which its DRC report must match."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        fail("no violation count in the detailed-route log")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        fail(f"the DRC report lists {listed} violations, the router counted {counts[-1]}")
    return listed


def main():
    if len(sys.argv) != 4:
        fail("usage: figures.py TIMING_REPORT DRC_REPORT ROUTE_LOG")
    timing = timing_figures(read(sys.argv[1], "timing report"))
    drc = drc_violations(read(sys.argv[2], "detailed-route DRC report"), read(sys.argv[3], "detailed-route log"))
    for figure in SLACKS:
        print(f"{figure} = {min(timing[figure, corner] for corner in CORNERS):.3f}")
    print(f"route_violations = {drc + int(timing['antenna_nets',])}")


if __name__ == "__main__":
    main()
