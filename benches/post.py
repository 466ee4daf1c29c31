#!/usr/bin/env python3
"""Figures of the system benches, computed from the waveforms that each deck writes with wrdata.

signoff runs `python3 benches/post.py BENCH` after each run of the deck BENCH, in the project's root, with
SIGNOFF_DIR set to the run's folder; each figure is printed as `name = value`. Every figure comes from
the waveforms of that run. A missing file, column or event, or a line that is not numbers in time order,
raises, so the run fails (never a zero).

Events come from the sequencer's own outputs in the waveforms: a pixel's integration runs from its VSHk
rising, when it joins INT half a cycle after RST1 has opened and its sample capacitor starts to track, to
VSHk falling (its sample); each CT pulse transfers the sample taken before it; the column output of a
read is OUT at the end of its CT. See rtl/sequencer.sv for the order.
"""
import os
import sys

import numpy as np

Q_E = 1.602176634e-19


def load(name):
    """wrdata file written with wr_singlescale and wr_vecnames: {column name: array}."""
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(head):
        raise SystemExit(f"{path}: {data.shape} does not match its header {head}")
    need(np.all(np.isfinite(data)), f"{path}: a value that is not a number")
    need(np.all(np.diff(data[:, 0]) >= 0), f"{path}: time runs backwards")
    cols = {}
    for i, h in enumerate(head):
        key = h.lower()
        for pre, post in (("v(", ")"), ("i(", ")")):
            if key.startswith(pre) and key.endswith(post):
                key = key[len(pre):-len(post)] if pre == "v(" else "i_" + key[len(pre):-len(post)]
        cols[key.split(".")[-1] if key.startswith("xdut.") else key] = data[:, i]
    return cols


def crossings(t, x, level, rising):
    """Times at which x crosses level upwards (rising) or downwards, interpolated."""
    above = x > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        f = (level - x[i]) / (x[i + 1] - x[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def at(t, x, tq):
    return np.interp(tq, t, x)


def mean(t, x, t0, t1):
    """Time average of x over exactly [t0, t1], the ends interpolated."""
    m = (t > t0) & (t < t1)
    need(np.count_nonzero(m) > 3, "too few points in an averaging window")
    tt = np.concatenate([[t0], t[m], [t1]])
    xx = np.concatenate([[at(t, x, t0)], x[m], [at(t, x, t1)]])
    return float(np.trapezoid(xx, tt) / (t1 - t0))


def need(cond, what):
    if not cond:
        raise SystemExit(f"post: {what}")


def fig(name, value, fmt="%.6g"):
    need(np.isfinite(value), f"{name} is not a number")
    print(f"{name} = " + fmt % value)


class Run:
    """The sequencer's events in one run of a slice bench."""

    def __init__(self, fname):
        self.w = w = load(fname)
        self.t = t = w["time"]
        self.vdd = float(np.max(w["clk"]))
        half = self.vdd / 2
        self.rst1_fall = crossings(t, w["rst1"], half, False)
        self.ct_rise = crossings(t, w["ct"], half, True)
        self.ct_fall = crossings(t, w["ct"], half, False)
        self.fval_rise = crossings(t, w["fval"], half, True)
        samples = []            # (time of VSHk falling, k)
        joins = {}
        for k in (1, 2):
            joins[k] = crossings(t, w[f"vsh{k}"], half, True)
            for ts in crossings(t, w[f"vsh{k}"], half, False):
                samples.append((ts, k))
        samples.sort()
        self.samples = []
        for ts, k in samples:
            starts = joins[k][joins[k] < ts]
            need(len(starts), "a sample with no integration before it")
            # the read of this sample: the first CT pulse that starts after it
            reads = np.nonzero(self.ct_rise > ts)[0]
            if len(reads) == 0 or reads[0] >= len(self.ct_fall):
                continue        # the run ended before its read
            r = reads[0]
            cf = self.ct_fall[self.ct_fall > self.ct_rise[r]][0]
            self.samples.append(dict(t0=starts[-1], ts=ts, k=k, ct0=self.ct_rise[r], ct1=cf))

    def good(self, rise=0):
        """The reads from the FVAL rise number `rise` on, in output order (pixel 1, 2, 3, 4, 1, ...):
        FVAL rises at the end of pixel 1's transfer."""
        need(len(self.fval_rise) > rise, f"FVAL rose {len(self.fval_rise)} times, {rise + 1} needed")
        f0 = self.fval_rise[rise]
        first = [i for i, s in enumerate(self.samples) if abs(s["ct1"] - f0) < 5e-9]
        need(len(first) == 1, "no transfer ends where FVAL rises")
        return self.samples[first[0]:]

    def out(self, s, delay=20e-9):
        """The column output of a read: OUT just after its CT ends."""
        return float(at(self.t, self.w["out"], s["ct1"] + delay))

    def settle_ns(self, s, tol=1e-3):
        """Time from CT rising until OUT stays within tol x step of its value at the end of CT."""
        t, o = self.t, self.w["out"]
        final = at(t, o, s["ct1"] - 1e-9)
        start = at(t, o, s["ct0"])
        band = tol * abs(final - start)
        m = (t >= s["ct0"]) & (t <= s["ct1"] - 1e-9)
        tm, error = t[m], np.abs(o[m] - final)
        outside = np.nonzero(error > band)[0]
        if len(outside) == 0:
            return 0.0
        # The band is crossed between the last point outside it and the next: the simulator's steps grow
        # to 20 ns in the tail, so the last point outside alone reads up to a step early.
        i = outside[-1]
        if i + 1 < len(tm):
            f = (error[i] - band) / (error[i] - error[i + 1])
            return (tm[i] + f * (tm[i + 1] - tm[i]) - s["ct0"]) * 1e9
        return (tm[i] - s["ct0"]) * 1e9

    def power_mw(self, t0, t1):
        i = -(self.w["i_vdd"] + self.w["i_vddref"])   # the slice's own supply and IREF's
        return mean(self.t, i, t0, t1) * self.vdd * 1e3


def line_departure(t, y, fs, lo=0.10, hi=0.50, tol=0.005):
    """Least-squares line through the points of y between lo and hi of its swing fs (from y[0]); the
    first time after which y leaves that line by more than tol x fs. y falls with signal."""
    swing = y[0] - y
    m = (swing >= lo * fs) & (swing <= hi * fs)
    need(np.count_nonzero(m) >= 5, "too few points on the straight part")
    p = np.polyfit(t[m], y[m], 1)
    dev = np.abs(y - np.polyval(p, t))
    beyond = np.nonzero((dev > tol * fs) & (swing > hi * fs))[0]
    need(len(beyond), "the output never leaves its straight line: the frame did not saturate")
    return t[beyond[0]]


def readout():
    r = Run("readout.dat")
    w, t = r.w, r.t
    iph = float(w["iph"][-1])
    rng = int(round(float(w["rangev"][-1])))
    good = r.good()
    fa, fb, fc, fd = frames(good, 4)       # A in range, B saturating, C and D at the shortest slots
    caps, cints, int_sw, out_sw, settle, errs = [], [], [], [], [], []
    for sa, sb in zip(fa, fb):
        # The column moves Csh x (VREF - CBUS - (T - B)) onto Cf, CBUS = OUT during CR. Its gain g from the
        # in-range read of the same pixel: OUT = OUT_cr - g x (VREF - OUT_cr - (T - B)).
        def drive(s, when):
            k = s["k"]
            across = at(t, w[f"t{k}"] - w[f"b{k}"], when)
            return at(t, w["vref"], s["ct0"] - 5e-9) - at(t, w["out"], s["ct0"] - 5e-9) - across
        g = (at(t, w["out"], sa["ct0"] - 5e-9) - r.out(sa)) / drive(sa, sa["ct0"] - 5e-9)
        # The tracked sample of frame B through the column, clipped at its real transferred output.
        m = (t >= sb["t0"] + 20e-9) & (t <= sb["ts"])
        tt = t[m] - sb["t0"]
        o_sat = r.out(sb)
        o_eff = np.maximum(at(t, w["out"], sb["ct0"] - 5e-9) - g * drive(sb, t[m]), o_sat)
        fs = o_eff[0] - o_sat
        t_cap = line_departure(tt, o_eff, fs)
        caps.append(iph * t_cap / Q_E / 1e6)
        out_sw.append(fs)
        vint = w["int"][m]
        isw = vint[0] - vint[-1]
        int_sw.append(isw)
        ms = ((vint[0] - vint) >= 0.1 * isw) & ((vint[0] - vint) <= 0.5 * isw)
        slope = np.polyfit(tt[ms], vint[ms], 1)[0]
        cints.append(iph / abs(slope) * 1e12)
        settle.append(r.settle_ns(sb))
    for s in good[0:8]:
        # R2: the held sample against the tracked one at the sample instant, across Csh
        across = w[f"t{s['k']}"] - w[f"b{s['k']}"]
        held = float(at(t, across, s["ct0"] - 5e-9))
        inst = float(at(t, across, s["ts"] - 2e-9))
        errs.append(held - inst)
    fs = float(np.min(out_sw))
    fig("capacity_me", min(caps))
    fig("c_high_pf" if rng == 1 else "c_low_pf", float(np.mean(cints)))
    fig("int_swing_v", min(int_sw))
    fig("swing_v", fs)
    fig("settle_ns", max(settle))
    fig("sample_error_pct", (max(errs) - min(errs)) / fs * 100)
    fig("power_mw", r.power_mw(fa[3]["ts"], fb[3]["ts"]))     # frame B's four slots, sample to sample
    # frames C (TINT 2) and D (TINT 3): the shortest slots, 12 and 10 half cycles
    short = [r.power_mw(a[3]["ts"], b[3]["ts"]) for a, b in ((fb, fc), (fc, fd))]
    fig("power_tint2_mw", short[0])
    fig("power_tint3_mw", short[1])
    fig("power_short_mw", max(short))


def frames(reads, n):
    """The first n frames of reads (four a frame, pixel 1 first)."""
    need(len(reads) >= 4 * n, f"{len(reads)} reads, {4 * n} needed")
    return [reads[4 * i:4 * i + 4] for i in range(n)]


def ranges():
    r = Run("ranges.dat")
    iph = float(r.w["iph"][-1])
    cg = {}
    for name, frame in zip(("high", "low"), frames(r.good(), 2)):
        dark = r.out(frame[0])
        vals = [(dark - r.out(s)) / (iph * (s["ts"] - s["t0"]) / Q_E / 1e3) for s in frame[1:]]
        cg[name] = float(np.mean(vals)) * 1e6
    fig("cg_high_uv_per_ke", cg["high"])
    fig("cg_low_uv_per_ke", cg["low"])
    fig("cg_ratio", cg["low"] / cg["high"])


def linearity():
    """Pixels 1 to 3 at the sweep's current, one TINT a frame; pixel 4 saturates in every frame and gives
    the full swing."""
    r = Run("linearity.dat")
    reads = r.good()
    need(len(reads) >= 16, f"{len(reads)} reads under FVAL: four frames needed")
    fr = frames(reads, len(reads) // 4)
    x = np.array([np.mean([s["ts"] - s["t0"] for s in f[:3]]) for f in fr])
    y = np.array([np.mean([r.out(s) for s in f[:3]]) for f in fr])
    sat = np.array([r.out(f[3]) for f in fr])
    y_sat = float(np.mean(sat))
    p = np.polyfit(x[:2], y[:2], 1)                # first estimate of the dark level: two lowest points
    for _ in range(3):
        fs = p[1] - y_sat
        need(fs > 0.1, f"full swing {fs:.3f} V: pixel 4 does not saturate")
        need(np.ptp(sat) <= 0.01 * fs, f"pixel 4 spreads {np.ptp(sat) * 1e3:.1f} mV over the frames: "
             "it does not saturate in every frame")
        swing = p[1] - y
        m = (swing >= 0.10 * fs) & (swing <= 0.90 * fs)
        need(np.count_nonzero(m) >= 4, f"{np.count_nonzero(m)} frames within 10-90% of the swing")
        p = np.polyfit(x[m], y[m], 1)
    nl = np.max(np.abs(y[m] - np.polyval(p, x[m]))) / fs * 100
    fig("nl_pct", nl)
    fig("swing_v", fs)
    fig("points", np.count_nonzero(m), "%d")


def injection():
    r = Run("injection.dat")
    w, t = r.w, r.t
    ical, ilow = float(w["ical"][-1]), float(w["ilow"][-1])
    f2 = frames(r.samples, 2)[1]                   # frame 2, pixels 1..4 (by sample time)
    dv, ti = [], []
    for s in f2:
        dv.append(float(at(t, w["int"], s["t0"] + 20e-9) - at(t, w["int"], s["ts"] - 2e-9)))
        ti.append(s["ts"] - s["t0"] - 20e-9)
    c_eff = ical * ti[0] / (dv[0] - dv[2])
    eff = [(dv[i] - dv[2]) * c_eff / (ilow * ti[i]) * 100 for i in (1, 3)]
    m = (t >= f2[1]["t0"]) & (t <= f2[1]["ts"])
    fig("efficiency_pct", min(eff))
    fig("det_v", float(np.mean(w["det2"][m])))


def offset():
    r = Run("offset.dat")
    v = np.array([r.out(s) for s in frames(r.good(), 1)[0]])
    fig("pixel_offset_mv", (v[0] - v.mean()) * np.sqrt(4 / 3) * 1e3)


def overload():
    r = Run("overload.dat")
    fr = frames(r.good(), 4)
    f2, f4 = fr[1], fr[3]
    fs = r.out(f2[2]) - r.out(f2[0])
    dim = abs(r.out(f2[1]) - r.out(f2[3])) / fs * 100
    dark = abs(r.out(f4[1]) - r.out(f4[3])) / fs * 100
    fig("crosstalk_dim_pct", dim)
    fig("crosstalk_dark_pct", dark)
    fig("crosstalk_pct", max(dim, dark))
    fig("swing_v", fs)


def row_reads(r, rows):
    """The reads of a run whose transfers select one row each (SEL0 .. SEL<rows-1>): {(sample index, row):
    OUT in the middle of the read's hold}. Each transfer reads the row whose SEL is high through it, from
    the samples taken last."""
    t, w, half = r.t, r.w, r.vdd / 2
    sample_times = np.array([s["ts"] for s in r.samples])
    out = {}
    for c0 in r.ct_rise:
        later = r.ct_fall[r.ct_fall > c0]
        need(len(later), "a transfer that does not end")
        c1 = float(later[0])
        selected = [k for k in range(rows) if at(t, w[f"sel{k}"], (c0 + c1) / 2) > half]
        need(len(selected) == 1, f"{len(selected)} rows selected through the transfer at {c0 * 1e6:.3f} us")
        before = np.nonzero(sample_times < c0)[0]
        if len(before) == 0 or c1 + 125e-9 > t[-1]:
            continue            # the first slot after the wake holds no sample; the run may end in a read
        key = (int(before[-1]), selected[0])
        need(key not in out, f"row {selected[0]} read twice from one sample")
        out[key] = float(at(t, w["out"], c1 + 125e-9))
    return out


def complete_frames(r, out, rows):
    """Frames (four samples each from the first after the wake) read in every row."""
    return [f for f in range(len(r.samples) // 4)
            if all((4 * f + p, k) in out for p in range(4) for k in range(rows))]


def sample_leads(r, suffix):
    """At a row whose lines are the columns NAME<suffix>: for every sample, the lead in ns of VSk's opening
    (the earlier of VSk falling and VSkB rising through VDD/2) over BPk's (the later of BPk falling and
    BPkB rising), each the first crossing after VSHk falls at the foot."""
    t, w, half = r.t, r.w, r.vdd / 2
    leads = []
    for s in r.samples:
        k = s["k"]

        def first(name, rising):
            found = crossings(t, w[f"{name}{suffix}"], half, rising)
            found = found[found > s["ts"]]
            need(len(found), f"{name} does not switch after the sample at {s['ts'] * 1e6:.3f} us")
            return float(found[0])

        bp_open = max(first(f"bp{k}", False), first(f"bp{k}b", True))
        vs_open = min(first(f"vs{k}", False), first(f"vs{k}b", True))
        leads.append((vs_open - bp_open) * 1e9)
    return leads


def array():
    """A column of 128 clusters read four to a slot (benches/array.sp). Each transfer reads the row whose
    SEL is high through it, from the samples taken last; its output is OUT in the middle of its hold. The
    last complete frame with the idle clusters dark is judged against the last one with them lit."""
    r = Run("array.dat")
    t, w = r.t, r.w
    half = r.vdd / 2
    rows = 4
    out = row_reads(r, rows)

    # frames whose four samples were read in every row, and the idle clusters' current in each
    complete = complete_frames(r, out, rows)
    level = {f: float(at(t, w["iph"], np.mean([s["t0"] for s in r.samples[4 * f:4 * f + 4]]))) for f in complete}
    dark = [f for f in complete if level[f] == 0.0]
    lit = [f for f in complete if level[f] > 0.0]
    need(len(dark) and len(lit), "a complete frame with the idle clusters dark and one with them lit are needed")
    dark, lit = dark[-1], lit[-1]
    need(lit > dark, "the lit frame must follow the dark one")

    def read(frame, pixel, row):
        return out[(4 * frame + pixel - 1, row)]

    # crosstalk on each row's dark pixels 1 and 4, in % of that row's full swing (pixel 2 saturated, on Csh2
    # as pixel 4 is)
    swing = [read(dark, 4, k) - read(dark, 2, k) for k in range(rows)]
    need(min(swing) > 0.1, f"full swing {min(swing):.3f} V: pixel 2 does not saturate")
    crosstalk = [max(abs(read(lit, p, k) - read(dark, p, k)) for p in (1, 4)) / swing[k] * 100 for k in range(rows)]

    # conversion gain of each row from pixel 3 against pixel 1, both on Csh1, uV per ke-
    def gains(frame):
        values = []
        s = r.samples[4 * frame + 2]
        for k in range(rows):
            current = float(w[f"ir3c{k}"][-1])
            need(current > 0, f"row {k} pixel 3 carries no photocurrent")
            charge_ke = current * (s["ts"] - s["t0"]) / Q_E / 1e3
            values.append((read(frame, 1, k) - read(frame, 3, k)) / charge_ke * 1e6)
        return values

    spreads = []
    for frame in (dark, lit):
        g = gains(frame)
        spreads.append((max(g) - min(g)) / float(np.mean(g)) * 100)

    # reset levels of every read row and the dump line at the far row
    def reset_levels(frame, k):
        ends = [r.rst1_fall[r.rst1_fall < s["t0"]][-1] for s in r.samples[4 * frame:4 * frame + 4]]
        return np.array([at(t, w[f"xr{k}.xcore.int"], e - 2e-9) for e in ends])

    def dump_levels(frame):
        return np.array([at(t, w["vdump_far"], s["ts"] - 2e-9) for s in r.samples[4 * frame:4 * frame + 4]])

    reset_error = max(float(np.max(np.abs(reset_levels(lit, k) - reset_levels(dark, k)))) for k in range(rows))
    f_dark, f_lit = r.samples[4 * dark:4 * dark + 4], r.samples[4 * lit:4 * lit + 4]
    dump_dark = mean(t, w["vdump_far"], f_dark[0]["t0"], f_dark[-1]["ts"])
    m = (t >= f_lit[0]["t0"]) & (t <= f_lit[-1]["ts"])

    leads = sample_leads(r, "_far")

    for k in range(rows):
        fig(f"crosstalk_row{k}_pct", crosstalk[k])
    fig("crosstalk_pct", max(crosstalk))
    fig("gain_spread_dark_pct", spreads[0])
    fig("gain_spread_lit_pct", spreads[1])
    fig("gain_spread_pct", max(spreads))
    fig("reset_error_mv", reset_error * 1e3)
    fig("dump_sag_mv", float(np.max(dump_levels(dark) - dump_levels(lit))) * 1e3)
    fig("dump_dip_mv", (dump_dark - float(np.min(w["vdump_far"][m]))) * 1e3)
    fig("bp_lead_ns", min(leads))
    fig("swing_v", min(swing))
    fig("vdi_shift_mv", (mean(t, w["vdi"], f_lit[0]["t0"], f_lit[-1]["ts"])
                         - mean(t, w["vdi"], f_dark[0]["t0"], f_dark[-1]["ts"])) * 1e3)


def column():
    """A frame of a column whose every cluster is read (benches/column.py): the first frame under FVAL, each
    read in its hold. Cluster c has pixels 1 and 4 dark, pixel 2 saturated and pixel 3 at the current that
    the run's currents.txt gives (A, one line a cluster). gain_spread_pct: the clusters' conversion gains
    (pixel 3 against pixel 1, both on Csh1), (largest - smallest) / mean; dark_spread_mv: the spread of
    pixel 1's output; swing_min_v: the smallest full swing (pixel 4 less pixel 2, both on Csh2);
    bp_lead_ns: the smallest lead of BPk's opening over VSk's at the last cluster."""
    r = Run("column.dat")
    t, w = r.t, r.w
    rows = len([name for name in w if name.startswith("sel")])
    need(rows >= 2, f"{rows} row selects in the waveforms")
    path = os.path.join(os.environ["SIGNOFF_DIR"], "currents.txt")
    with open(path) as f:
        currents = [float(line) for line in f.read().split()]
    need(len(currents) == rows, f"{path}: {len(currents)} currents for {rows} clusters")
    out = row_reads(r, rows)
    frames_read = complete_frames(r, out, rows)
    need(len(frames_read), "no frame was read in every cluster")
    frame = frames_read[0]

    def read(pixel, row):
        return out[(4 * frame + pixel - 1, row)]

    s = r.samples[4 * frame + 2]
    gains = [(read(1, k) - read(3, k)) / (currents[k] * (s["ts"] - s["t0"]) / Q_E / 1e3) * 1e6
             for k in range(rows)]
    dark = [read(1, k) for k in range(rows)]
    swing = [read(4, k) - read(2, k) for k in range(rows)]
    fig("reads", 4 * rows, "%d")
    fig("gain_spread_pct", (max(gains) - min(gains)) / float(np.mean(gains)) * 100)
    fig("gain_mean_uv_per_ke", float(np.mean(gains)))
    fig("dark_spread_mv", (max(dark) - min(dark)) * 1e3)
    fig("swing_min_v", min(swing))
    fig("bp_lead_ns", min(sample_leads(r, f"_{rows - 1}")))


def clock_pauses(t, clk, vdd, longest=2e-6):
    """(start, end) of every stretch longer than `longest` without a rising clock edge."""
    rise = crossings(t, clk, vdd / 2, True)
    gaps = np.nonzero(np.diff(rise) > longest)[0]
    return [(float(rise[i]), float(rise[i + 1])) for i in gaps]


def powerup():
    """The first frame under FVAL after power-up and after 1 ms of standby, each against the reference
    frame: the last complete frame before standby, which starts 0.5 ms or more after READY with a whole
    frame between any pause of the clock and it. And the slice's VDD current in standby over that early in
    the wake hold (the pixels' own current, i(vdgnd), taken out)."""
    r = Run("powerup.dat")
    t, w = r.t, r.w
    half = r.vdd / 2
    need(float(w["vdd"][0]) < 0.05, "the supply does not start from 0 V")
    # The supply's own final value: the clock can ring above it at the edges after its restart.
    ramp_end = t[np.nonzero(w["vdd"] >= 0.99 * float(np.max(w["vdd"])))[0][0]]

    # SP rises with the supply, falls once for the standby and rises again for the wake
    sp_fall = crossings(t, w["sp"], half, False)
    sp_rise = crossings(t, w["sp"], half, True)
    need(len(sp_fall) == 1 and len(sp_rise) == 2 and sp_rise[0] < sp_fall[0] < sp_rise[1],
         "SP must rise with the supply, fall once and rise again")
    fall, wake = sp_fall[0], sp_rise[1]
    need(wake - fall >= 1e-3, "standby shorter than 1 ms")
    need(len(r.fval_rise) == 2 and r.fval_rise[0] < fall < r.fval_rise[1],
         f"FVAL rose {len(r.fval_rise)} times: once after power-up and once after the wake expected")
    need(len(r.samples), "no pixel integrates")
    joins = np.array([s["t0"] for s in r.samples])

    # power-up: READY before the first pixel joins, and not falling again until the standby
    ready = crossings(t, w["ready"], half, True)
    up = ready[ready < joins[0]]
    need(len(up) >= 1, "a pixel integrates before READY")
    drops = crossings(t, w["ready"], half, False)
    need(not np.any((drops > up[-1]) & (drops < fall)), "READY falls after it rose")
    reads = [s for s in r.good(0) if s["ct1"] < fall]
    n = len(reads) // 4
    need(n >= 2, f"{n} frames under FVAL before standby, 2 needed")
    first, last = frames(reads, n)[0], frames(reads, n)[-1]
    need(last[0]["t0"] - up[-1] >= 0.5e-3, "the reference frame starts less than 0.5 ms after READY")
    for start, end in clock_pauses(t, w["clk"], r.vdd):
        if end < r.fval_rise[0] or end > fall:
            continue
        need(first[-1]["ct1"] < start, "the clock pauses before the first frame is read")
        need(at(t, w["rst1"], (start + end) / 2) > half, "the clock pauses outside a reset")
        after = [s for s in reads if s["t0"] > end and s["ts"] < last[0]["t0"]]
        need(len(after) >= 4, "no complete frame between the pause and the reference frame")
    fs = r.out(last[0]) - r.out(last[3])
    need(fs > 0.1, f"full swing {fs:.3f} V: pixel 4 does not saturate")

    # the wake: READY again before a pixel joins, the hold through the current window, the first frame
    back = ready[ready > wake]
    need(len(back) >= 1, "READY does not rise after the wake")
    need(not np.any((joins > wake) & (joins < back[0])), "a pixel integrates before READY")
    asleep = (fall + 40e-6, wake - 1e-6)
    awake = (wake + 10e-6, wake + 19e-6)
    need(not np.any((joins > wake) & (joins < awake[1])), "the wake hold ends too early")
    woke = frames(r.good(1), 1)[0]
    need(woke[0]["t0"] > wake, "no frame after the wake")

    def i_mean(t0, t1):
        return mean(t, -w["i_vdd"] - w["i_vdgnd"], t0, t1)

    fig("first_frame_error_pct", max(abs(r.out(a) - r.out(b)) for a, b in zip(first, last)) / fs * 100)
    fig("wake_error_pct", max(abs(r.out(a) - r.out(b)) for a, b in zip(woke, last)) / fs * 100)
    fig("standby_ratio", i_mean(*asleep) / i_mean(*awake))
    fig("ready_us", (up[-1] - ramp_end) * 1e6)
    fig("wake_ready_us", (back[0] - wake) * 1e6)
    fig("reference_us", (last[0]["t0"] - up[-1]) * 1e6)
    fig("swing_v", fs)


if __name__ == "__main__":
    need(len(sys.argv) == 2, "usage: post.py BENCH")
    globals()[sys.argv[1]]()
