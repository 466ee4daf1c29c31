#!/usr/bin/env python3
"""Synthetic bench waveforms for the tests of benches/post.py, written as the decks' wrdata files."""
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HALF = 250e-9                     # half cycle of the 2 MHz clock
EDGE = 1e-9                       # a control edge runs from T - EDGE to T + EDGE and crosses VDD/2 at T
WAKE_HALVES = 2 * 40 + 4          # the sequencer's 40 wake clocks after its two-flop SP synchroniser
BASE_STEP = 10e-9
# Points of a transfer, from CT rising: dense first, then the 20 ns steps that ngspice takes in the tail.
CT_POINTS = np.concatenate([np.arange(0, 100e-9, 0.5e-9), np.arange(100e-9, 241e-9, 20e-9)])


def columns(bench):
    """The vectors that benches/BENCH.sp writes with wrdata, after the time column."""
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / f"{bench}.sp").read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "wrdata":
            return ["time"] + words[2:]
    raise SystemExit(f"wavegen: benches/{bench}.sp writes no wrdata")


def schedule(tint, reads=1):
    """A slot's length, the half cycle in which the pixel joins INT and the number of reads before the
    join (rtl/sequencer.sv): j = reads - floor((2 TINT - 1) / 4), at least 0; the join at 4 + 4j."""
    before = max(0, reads - (2 * tint - 1) // 4)
    join = 4 + 4 * before
    return join + 2 * tint, join, before


def read_start(read, before):
    """h of a read's CR: 3 + 4r, two half cycles later once the join has passed."""
    return 3 + 4 * read + (2 if read >= before else 0)


def per_frame(table, frame):
    """Row `frame` of a per-frame table; the last row holds for later frames."""
    return table[min(frame, len(table) - 1)]


class Sequence:
    """The sequencer's half cycles (rtl/sequencer.sv) and the slots and reads they make."""

    def __init__(self, case):
        # A pause of the clock: from t_stop (a falling edge) to t_restart nothing advances.
        self.pause = None
        if "pause" in case:
            stop, restart = case["pause"]
            self.pause = (int(round(stop / HALF)), restart - stop)
            if self.pause[0] % 2:
                raise SystemExit("wavegen: a pause must start at a falling clock edge")
        n_end = self.half_at(case["t_end"])
        starts = [int(round(case["t_run"] / HALF))]
        stops = []
        if "standby" in case:
            fall, rise = case["standby"]
            stops.append(self.half_after(fall) + 4)
            # the wake time counts from READY, which rises ready_after SP
            starts.append(self.half_after(rise + case.get("ready_after", 0.0)) + WAKE_HALVES)
        stops.append(n_end)

        hold = dict(rst1=1, cr=1, ct=0, vsh1=0, vsh2=0, fval=0, switch=0)
        self.out = [dict(hold) for _ in range(n_end + 1)]
        slots = []                     # dict(frame, pixel, start, join, t0, ts, cut)
        reads = []                     # dict(ct0, ct1, slot): the slot whose sample the transfer reads
        frame = 0
        for start, stop in zip(starts, stops):
            p, h, fval = 0, 1, 0
            tint = max(per_frame(case["tint"], frame), 2)
            length, join, before = schedule(tint)
            cr_h = read_start(0, before)
            current, previous = None, None
            for n in range(start, stop):
                t = self.time(n)
                if h == 0 or current is None:
                    if current is not None:
                        slots[current]["ts"] = t
                    previous, current = current, len(slots)
                    slots.append(dict(frame=frame, pixel=p + 1, start=t - h * HALF, join=None, t0=None, ts=None,
                                      cut=False))
                if h == join:
                    slots[current]["join"] = slots[current]["t0"] = t
                if h == cr_h + 2:
                    reads.append(dict(ct0=t, ct1=self.time(n + 1), slot=previous))
                if p == 1 and h == cr_h + 3:
                    fval = 1
                if h == 0:
                    switch = (p - 1) % 4 + 1    # the sampled pixel stays on INT through its sample
                elif h < join:
                    switch = 0
                else:
                    switch = p + 1
                self.out[n] = dict(rst1=int(1 <= h <= join - 2), cr=int(h == cr_h), ct=int(h == cr_h + 2), fval=fval,
                                   vsh1=int(h >= join and p % 2 == 0), vsh2=int(h >= join and p % 2 == 1),
                                   switch=switch)
                h += 1
                if h >= length:
                    h = 0
                    p = (p + 1) % 4
                    if p == 0:
                        frame += 1
                        tint = max(per_frame(case["tint"], frame), 2)
                        length, join, before = schedule(tint)
                        cr_h = read_start(0, before)
            # Standby drops VSHk at once: the integrating pixel is cut off there.
            if stop < n_end and current is not None and slots[current]["t0"] is not None:
                slots[current]["ts"] = self.time(stop)
                slots[current]["cut"] = True
            frame += 1                 # the sequencer restarts a wake at pixel 1 of a new frame
        self.out[n_end] = dict(self.out[n_end - 1])

        kept = [i for i, s in enumerate(slots) if s["t0"] is not None and s["ts"] is not None]
        index = {old: new for new, old in enumerate(kept)}
        self.slots = [slots[i] for i in kept]
        self.reads = [dict(r, slot=index.get(r["slot"])) for r in reads]

    def time(self, n):
        """Start of half cycle n."""
        if self.pause is not None and n > self.pause[0]:
            return n * HALF + self.pause[1]
        return n * HALF

    def half_after(self, t):
        """The first half cycle that starts at or after time t."""
        if self.pause is not None and t > self.pause[0] * HALF:
            t = max(t - self.pause[1], self.pause[0] * HALF)
        return math.ceil(t / HALF - 1e-9)

    def half_at(self, t):
        """The half cycle that starts at time t."""
        if self.pause is not None and t > self.pause[0] * HALF:
            t = max(t - self.pause[1], self.pause[0] * HALF)
        return int(round(t / HALF))

    def edges(self, name):
        """(time, new value) at each change of one output."""
        result = []
        for n in range(1, len(self.out)):
            if self.out[n][name] != self.out[n - 1][name]:
                result.append((self.time(n), self.out[n][name]))
        return result


def steps(initial, changes):
    """Breakpoints of a signal that steps at the given times, each step an edge of 2 x EDGE."""
    bt, bv, value = [0.0], [initial], initial
    for t, v in changes:
        bt += [t - EDGE, t + EDGE]
        bv += [value, v]
        value = v
    return bt, bv


class Slice:
    """A plain model of the slice for one case: INT, the held samples across Csh and the column output."""

    def __init__(self, case, seq):
        self.case, self.seq = case, seq
        self.vrst = case.get("vrst", 1.1)
        self.gain_sf, self.offset_sf = case.get("follower", [0.85, -0.98])
        self.vref = case.get("vref", 1.22)
        self.out_cr = case.get("out_cr", 1.1)
        self.gain_col = case.get("column_gain", 0.98)

    def slope(self, s):
        c = self.case
        rng = per_frame(c.get("range", [1]), s["frame"])
        cap = c.get("c_high", 1.5e-12) if rng else c.get("c_low", 0.75e-12)
        current = per_frame(c.get("pixel_current", [[c.get("iph", 0.0)] * 4]), s["frame"])[s["pixel"] - 1]
        return (current + c.get("leak", 0.0)) / cap

    def floor(self, s):
        return per_frame(self.case.get("floor", [[0.55] * 4]), s["frame"])[s["pixel"] - 1]

    def reset_level(self, index):
        """INT at the end of the reset that starts slot `index`: VRST plus the case's error of that frame."""
        if index >= len(self.seq.slots):
            return self.vrst
        frame = self.seq.slots[index]["frame"]
        return self.vrst + per_frame(self.case.get("reset_offset", [0.0]), frame)

    def int_breakpoints(self):
        bt, bv = [0.0], [self.vrst]
        for i, s in enumerate(self.seq.slots):
            slope, floor = self.slope(s), self.floor(s)
            t_end = s["ts"] if s["cut"] else s["ts"] + HALF   # the next reset: half a cycle after the sample
            bt.append(s["t0"])
            bv.append(self.reset_level(i))
            if slope > 0:
                knee = s["t0"] + (self.vrst - floor) / slope
                if knee < t_end - EDGE:
                    bt.append(knee)
                    bv.append(floor)
            bt.append(t_end - EDGE)
            bv.append(self.int_at(s, t_end - EDGE))
            bt.append(t_end + EDGE)
            bv.append(self.reset_level(i + 1))
        return bt, bv

    def int_at(self, s, t):
        return max(self.vrst - self.slope(s) * max(t - s["t0"], 0.0), self.floor(s))

    def sample_error(self, s):
        return per_frame(self.case.get("sample_error", [[0.0] * 4]), s["frame"])[s["pixel"] - 1]

    def held(self, s):
        return self.gain_sf * self.int_at(s, s["ts"]) + self.offset_sf + self.sample_error(s)

    def across_breakpoints(self, k):
        """T - B of Csh k: it tracks INT through the follower while VSHk is high, then holds."""
        dark = self.gain_sf * self.vrst + self.offset_sf
        bt, bv, last = [0.0], [dark], dark
        for s in self.seq.slots:
            if (s["pixel"] - 1) % 2 != k - 1:
                continue
            bt += [s["join"] - EDGE, s["join"] + EDGE]
            bv += [last, dark]
            knee_t, knee_v = [], []
            slope = self.slope(s)
            if slope > 0:
                knee = s["t0"] + (self.vrst - self.floor(s)) / slope
                if knee < s["ts"] - EDGE:
                    knee_t, knee_v = [knee], [self.gain_sf * self.floor(s) + self.offset_sf]
            bt += knee_t + [s["ts"] - EDGE, s["ts"] + EDGE]
            last = self.held(s)
            bv += knee_v + [self.gain_sf * self.int_at(s, s["ts"] - EDGE) + self.offset_sf, last]
        return bt, bv

    def read_value(self, read):
        """OUT after a transfer: from the case's table where it gives one, else through the column."""
        c = self.case
        if read["slot"] is None:
            return c.get("out_unread", self.out_cr)
        s = self.seq.slots[read["slot"]]
        if "out" in c:
            if s["frame"] < len(c["out"]):
                return c["out"][s["frame"]][s["pixel"] - 1]
            return c.get("out_unread", self.out_cr)
        return self.out_cr - self.gain_col * (self.vref - self.out_cr - self.held(s))

    def tau(self, read):
        if read["slot"] is None:
            return 20e-9
        s = self.seq.slots[read["slot"]]
        return per_frame(self.case.get("tau_ns", [[20] * 4]), s["frame"])[s["pixel"] - 1] * 1e-9


def generate(case, path):
    """Write the case's waveforms to path in the deck's wrdata format (header line, then one row a point)."""
    bench = case["bench"]
    if bench == "array":
        return generate_array(case, path)
    names = columns(bench)
    vdd = case.get("vdd", 1.8)
    seq = Sequence(case)
    model = Slice(case, seq)
    t_end = case["t_end"]

    # time points
    grid = np.arange(0.0, t_end, case.get("base_step", BASE_STEP))
    inside = np.zeros(len(grid), bool)
    for r in seq.reads:
        inside |= (grid > r["ct0"]) & (grid < r["ct1"] + EDGE)
    points = [grid[~inside]] + [r["ct0"] + CT_POINTS for r in seq.reads]
    n_half = len(seq.out)
    edges = np.array([seq.time(n) for n in range(1, n_half)])
    points += [edges - EDGE, edges, edges + EDGE]
    extra = []
    for s in seq.slots:
        extra += [s["t0"] + 20e-9, s["ts"] - 2e-9]
    points.append(np.array(extra))
    t = np.unique(np.concatenate(points))
    t = t[(t >= 0) & (t <= t_end)]
    t = np.unique(np.round(t, 15))

    def logic(name):
        bt, bv = steps(seq.out[0][name] * vdd, [(tt, v * vdd) for tt, v in seq.edges(name)])
        return np.interp(t, bt, bv)

    def clock():
        bt, bv = [0.0], [0.0]
        for n in range(1, n_half):
            v = vdd if n % 2 == 1 else 0.0
            bt += [seq.time(n) - EDGE, seq.time(n) + EDGE]
            bv += [vdd - v, v]
        return np.interp(t, bt, bv)

    def output():
        cr = seq.edges("cr")
        bt, bv = [0.0], [model.out_cr]
        level = model.out_cr
        events = sorted([(tt, "cr", v) for tt, v in cr] + [(r["ct0"], "ct", r) for r in seq.reads],
                        key=lambda e: e[0])
        for tt, kind, v in events:
            if kind == "cr":
                if v == 1:
                    bt += [tt - EDGE, tt + EDGE]
                    bv += [level, model.out_cr]
                    level = model.out_cr
            else:
                final = model.read_value(v)
                tau = model.tau(v)
                bt.append(tt)
                bv.append(level)
                for dt in CT_POINTS[1:]:
                    bt.append(tt + dt)
                    bv.append(final + (level - final) * math.exp(-dt / tau))
                bt.append(v["ct1"] + EDGE)
                bv.append(final + (level - final) * math.exp(-(HALF + EDGE) / tau))
                level = bv[-1]
        order = np.argsort(bt, kind="stable")
        return np.interp(t, np.array(bt)[order], np.array(bv)[order])

    def current(key, default):
        if f"{key}_steps" in case:
            changes = case[f"{key}_steps"]
            bt, bv = steps(changes[0][1], [(a, b) for a, b in changes[1:]])
            return np.interp(t, bt, bv)
        if f"{key}_frames" in case:
            values = case[f"{key}_frames"]
            starts = {}
            for s in seq.slots:
                if s["pixel"] == 1 and s["frame"] not in starts:
                    starts[s["frame"]] = s["start"]
            changes = [(starts[f], per_frame(values, f)) for f in sorted(starts) if f > 0]
            bt, bv = steps(values[0], changes)
            return np.interp(t, bt, bv)
        return np.full(len(t), case.get(key, default))

    def detector():
        on, off = case.get("det2", [0.3, 0.3])
        changes = []
        for n in range(1, n_half):
            a, b = seq.out[n - 1]["switch"] == 2, seq.out[n]["switch"] == 2
            if a != b:
                changes.append((seq.time(n), on if b else off))
        bt, bv = steps(off, changes)
        return np.interp(t, bt, bv)

    def sp():
        """SP: the supply's level (it follows a ramp), and low through the case's standby."""
        if "standby" not in case:
            return supply()
        fall, rise = case["standby"]
        return supply() * np.interp(t, [0.0, fall, fall + 10e-9, rise, rise + 10e-9, t_end + 1],
                                    [1.0, 1.0, 0.0, 0.0, 1.0, 1.0])

    def ready():
        """refs' READY: low until ready_at (power-up), and from SP falling to ready_after its rise."""
        bt, bv = [0.0], [vdd]
        if case.get("ready_at", 0.0) > 0:
            bt, bv = [0.0, case["ready_at"], case["ready_at"] + 10e-9], [0.0, 0.0, vdd]
        if "standby" in case:
            fall, rise = case["standby"]
            back = rise + case.get("ready_after", 0.0)
            bt += [fall, fall + 10e-9, back, back + 10e-9]
            bv += [vdd, 0.0, 0.0, vdd]
        return np.interp(t, bt + [t_end + 1], bv + [vdd])

    def supply():
        """VDD: a ramp from 0 V over the case's ramp = [start, end], else constant."""
        if "ramp" not in case:
            return np.full(len(t), vdd)
        r0, r1 = case["ramp"]
        return np.interp(t, [0, r0, r1, t_end + 1], [0, 0, vdd, vdd])

    b_level = case.get("bottom_plate", 1.1)
    ibt, ibv = model.int_breakpoints()
    columns_made = {
        "time": lambda: t,
        "v(clk)": clock,
        "v(rst1)": lambda: logic("rst1"),
        "v(ct)": lambda: logic("ct"),
        "v(cr)": lambda: logic("cr"),
        "v(fval)": lambda: logic("fval"),
        "v(vsh1)": lambda: logic("vsh1"),
        "v(vsh2)": lambda: logic("vsh2"),
        "v(out)": output,
        "v(vref)": lambda: np.full(len(t), model.vref),
        "v(xdut.xclu.xcore.int)": lambda: np.interp(t, ibt, ibv),
        "v(xdut.xcore.int)": lambda: np.interp(t, ibt, ibv),
        "v(xdut.xclu.xcore.b1)": lambda: np.full(len(t), b_level),
        "v(xdut.xclu.xcore.b2)": lambda: np.full(len(t), b_level),
        "v(xdut.xclu.xcore.t1)": lambda: b_level + np.interp(t, *model.across_breakpoints(1)),
        "v(xdut.xclu.xcore.t2)": lambda: b_level + np.interp(t, *model.across_breakpoints(2)),
        "i(vdd)": lambda: current("i_vdd", -400e-6),
        "i(vddref)": lambda: current("i_vddref", -10e-6),
        "i(vdgnd)": lambda: current("i_vdgnd", 0.0),
        "v(iph)": lambda: current("iph", 0.0),
        "v(rangev)": lambda: np.full(len(t), per_frame(case.get("range", [1]), 0)),
        "v(ical)": lambda: np.full(len(t), case.get("ical", 0.0)),
        "v(ilow)": lambda: np.full(len(t), case.get("ilow", 0.0)),
        "v(det2)": detector,
        "v(sp)": sp,
        "v(ready)": ready,
        "v(vdd)": supply,
        "v(rst_n)": supply,
        "v(vdump)": lambda: current("vdump", 0.9),
    }
    data = np.column_stack([columns_made[name]() for name in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{name:<17s}" for name in names) + "\n")
        np.savetxt(f, data, fmt="% .10e")
    return names


def generate_array(case, path):
    """The array bench's waveforms: N = 4 reads a slot, each row's output, reset level and far-row lines
    taken from the case's tables (frame first, then pixel or row)."""
    names = columns("array")
    vdd, rows, tint = case.get("vdd", 1.8), 4, case["tint"][0]
    length, join, before = schedule(tint, rows)
    start, n_end = int(round(case["t_run"] / HALF)), int(round(case["t_end"] / HALF))

    # the sequencer's half cycles from h = 1 of the first frame
    logic = {name: np.zeros(n_end + 1) for name in ("rst1", "cr", "ct", "vsh1", "vsh2", "fval")}
    logic.update({f"sel{k}": np.zeros(n_end + 1) for k in range(rows)})
    logic["rst1"][:start] = logic["cr"][:start] = 1
    slots, reads = [], []
    h, p, frame, fval = 1, 0, 0, 0
    for n in range(start, n_end + 1):
        if h == 0 or not slots:
            slots.append(dict(frame=frame, pixel=p + 1, begin=n * HALF))
        slot = len(slots) - 1
        begun = [r for r in range(rows) if 0 <= h - read_start(r, before) < 4]
        if begun:
            row, phase = begun[0], h - read_start(begun[0], before)
            logic[f"sel{row}"][n] = 1
            logic["cr"][n] = int(phase == 0)
            logic["ct"][n] = int(phase == 2)
            if phase == 2 and slot > 0:
                reads.append(dict(ct0=n * HALF, ct1=(n + 1) * HALF, row=row, sample=slot - 1))
        if p == 1 and h == read_start(0, before) + 3:
            fval = 1
        logic["rst1"][n] = int(1 <= h <= join - 2)
        logic[f"vsh{p % 2 + 1}"][n] = int(h >= join)
        logic["fval"][n] = fval
        h += 1
        if h >= length:
            h, p = 0, (p + 1) % 4
            frame += p == 0

    if "sel_stuck" in case:            # a row select held high from the first frame on
        logic[f"sel{case['sel_stuck']}"][start:] = 1

    def frame_table(key, frame):
        return per_frame(case[key], frame)

    edges = np.arange(1, n_end + 1) * HALF
    t = np.unique(np.concatenate([np.arange(0.0, n_end * HALF, case.get("base_step", BASE_STEP)),
                                  edges - EDGE, edges + EDGE]
                                 + [r["ct0"] + CT_POINTS for r in reads]
                                 + [np.array([r["ct1"] + 125e-9 for r in reads])]
                                 + [slot["begin"] + np.arange(0.0, 20e-9, 0.25e-9) for slot in slots]))
    t = t[(t >= 0) & (t <= n_end * HALF)]

    def wave(values):
        bt, bv = [0.0], [values[0] * vdd]
        for n in range(1, len(values)):
            if values[n] != values[n - 1]:
                bt += [n * HALF - EDGE, n * HALF + EDGE]
                bv += [values[n - 1] * vdd, values[n] * vdd]
        return np.interp(t, bt, bv)

    def output():
        bt, bv, level = [0.0], [case.get("out_cr", 1.1)], case.get("out_cr", 1.1)
        for r in reads:
            s = slots[r["sample"]]
            value = case["out"][s["frame"]][s["pixel"] - 1][r["row"]] if s["frame"] < len(case["out"]) \
                else case.get("out_cr", 1.1)
            cr = r["ct0"] - 2 * HALF
            bt += [cr - EDGE, cr + EDGE, r["ct0"], r["ct0"] + 100e-9]
            bv += [level, case.get("out_cr", 1.1), case.get("out_cr", 1.1), value]
            level = value
        return np.interp(t, bt, bv)

    def reset_level(row):
        bt, bv = [0.0], [case.get("vrst", 1.1)]
        for s in slots:
            when = s["begin"] + HALF
            offset = frame_table("reset_offset", s["frame"])[row]
            bt += [when - EDGE, when + EDGE]
            bv += [bv[-1], case.get("vrst", 1.1) + offset]
        return np.interp(t, bt, bv)

    def per_slot(key, default):
        bt, bv = [0.0], [default]
        for s in slots:
            bt += [s["begin"] - EDGE, s["begin"] + EDGE]
            bv += [bv[-1], per_frame(case.get(key, [default]), s["frame"])]
        return np.interp(t, bt, bv)

    def far_line(name):
        """BPk, BPkB, VSk or VSkB at the far row: each opening edge some ns after its VSHk falls, as the
        case's delays give them (default bp 3, bp_b 4, vs 9, vs_b 8), and back with VSHk rising."""
        k, kind = int(name[2]), name[:2] + ("b" if name.endswith("b") else "")
        default = dict(bp=3.0, bpb=4.0, vs=9.0, vsb=8.0)[kind]
        closed = 1.0 if kind in ("bp", "vs") else 0.0
        bt, bv = [0.0], [(1 - closed) * vdd]
        vsh = logic[f"vsh{k}"]
        for n in range(1, len(vsh)):
            if vsh[n] != vsh[n - 1]:
                if vsh[n]:
                    when, value = n * HALF + 3e-9, closed
                else:
                    sample = [i for i, s in enumerate(slots[1:]) if abs(s["begin"] - n * HALF) < 1e-12][0]
                    delays = case.get("far_delays_ns", {}).get(str(sample), {})
                    when, value = n * HALF + delays.get(kind, default) * 1e-9, 1 - closed
                bt += [when - EDGE, when + EDGE]
                bv += [bv[-1], value * vdd]
        return np.interp(t, bt, bv)

    made = {"time": lambda: t, "v(clk)": lambda: wave(((np.arange(n_end + 1) % 2) == 1).astype(float)),
            "v(out)": output, "v(iph)": lambda: per_slot("iph_frames", 0.0),
            "v(vdump_far)": lambda: per_slot("vdump_frames", 0.9), "v(vdi)": lambda: per_slot("vdi_frames", 0.73)}
    for name in logic:
        made[f"v({name})"] = lambda name=name: wave(logic[name])
    for k in range(rows):
        made[f"v(xr{k}.xcore.int)"] = lambda k=k: reset_level(k)
        made[f"v(ir3c{k})"] = lambda k=k: np.full(len(t), case["ir"][k])
    for k in (1, 2):
        for line in (f"bp{k}", f"bp{k}b", f"vs{k}", f"vs{k}b"):
            made[f"v({line}_far)"] = lambda line=line: far_line(line)
    data = np.column_stack([made[name]() for name in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{name:<17s}" for name in names) + "\n")
        np.savetxt(f, data, fmt="% .10e")
    return names


def load_cases(path):
    with open(path, "rb") as f:
        return tomllib.load(f)["case"]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: wavegen.py CASES.toml CASE_NAME OUTPUT_FOLDER")
    cases = {c["name"]: c for c in load_cases(sys.argv[1])}
    case = cases[sys.argv[2]]
    out = Path(sys.argv[3]) / f"{case['bench']}.dat"
    generate(case, out)
    print(out)
