#!/usr/bin/env python3
"""Command bench `column` (make column, outside the sign-off): a frame of a column whose every cluster is
read, N = 128 clusters (or --at clusters=K for a shorter column, with N = K), each its own extracted core
with its own detectors, on the column's lines, from the sequencer at N. It writes the deck column.sp into
the run's folder, runs it and prints the figures of benches/post.py column.

"""
import importlib.util
import os
import sys
from pathlib import Path

# benches/array.py's fail() and inlined(), loaded by path: its name is also a standard module's
_spec = importlib.util.spec_from_file_location("array_bench", Path(__file__).resolve().parent / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)
fail, inlined = array_bench.fail, array_bench.inlined

ROOT = Path.cwd()
CLUSTERS = int(float(os.environ.get("SIGNOFF_CLUSTERS", "128")))
PITCH = 42.10                     # um, the cell's height
TRACKS = ["switch1", "switch2", "switch3", "switch4", "sw1b", "sw2b", "sw3b", "sw4b", "rst1b", "rst2", "rst2b",
          "vs1", "vs1b", "vs2", "vs2b", "bp1", "bp1b", "bp2", "bp2b", "ct", "sw", "swb"]
LINES = {"vrst": 1.12, "vdump": 2.13, "vref": 0.92, "cbus": 0.70}    # met4 widths of the drawn lines' resistance


def pixel3_current(cluster):
    """Pixel 3's photocurrent in cluster c (A): 50 + 3c nA."""
    return (50 + 3 * cluster) * 1e-9


def ladder(name, node, model, width, count):
    """A line from the foot (node_0) to the last cluster (node_count), one section a cluster."""
    return [f"R{name}_{i} {node}_{i} {node}_{i + 1} {model} w={width} l={PITCH}" for i in range(count)]


def deck(header):
    body = inlined(ROOT / "benches" / "column.sp")
    lines = [body[0], header, ".include cells.spice", ".option klu"] + body[1:body.index("* @CLUSTERS@")]

    # the sequencer at N = CLUSTERS (benches/sequencer_cosim_column.sv: the controls, then SEL[127] to SEL[0]
    # in four ports of 32 bits, those at N and above unused), its SEL lines, and each cluster on its taps
    sel = " ".join(f"d_sel{c}" if c < CLUSTERS else f"d_nosel{c}" for c in reversed(range(128)))
    lines += ["aseq [d_ready d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sp d_range d_rstn d_clk]",
              f"+ [d_boost d_fval d_ct d_cr d_sw d_vsh2 d_vsh1 d_s4 d_s3 d_s2 d_s1 d_rst2 d_rst1 {sel}] seq_cosim_n",
              f'.model seq_cosim_n d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/sequencer_column_n{CLUSTERS}.vvp"]',
              "aseq_out [d_rst1 d_rst2 d_s1 d_s2 d_s3 d_s4 d_vsh1 d_vsh2 d_sw d_cr d_ct d_fval d_boost "
              + " ".join(f"d_sel{c}" for c in range(CLUSTERS)) + "]",
              "+ [drst1 drst2 dswitch1 dswitch2 dswitch3 dswitch4 dvsh1 dvsh2 dsw dcr dct fval dboost "
              + " ".join(f"dsel{c}" for c in range(CLUSTERS)) + "] seq_dac"]
    for c in range(CLUSTERS):
        lines.append(f"xlsel{c} dsel{c} sel{c} ctl_line")
    for track in TRACKS:
        lines += ladder(f"t{track}", track, "sky130_fd_pr__res_generic_m2", 0.32, CLUSTERS - 1)
        lines.append(f"V{track}foot {track}_foot {track}_0 0")
    for line, width in LINES.items():
        lines += ladder(f"l{line}", line, "sky130_fd_pr__res_generic_m4", width, CLUSTERS - 1)
        lines.append(f"V{line}foot {line}_foot {line}_0 0")
    for c in range(CLUSTERS):
        taps = " ".join(f"{track}_{c}" for track in TRACKS)
        lines += [f"xr{c} vdd 0 vdi vrst_{c} vdump_{c} isf vref_{c} cbus_{c}",
                  f"+ {taps} sel{c} read_cluster i2=2u i3={pixel3_current(c)}"]
    saves = ("v(clk) v(rst1) v(ct) v(cr) v(fval) v(vsh1) v(vsh2) v(out) "
             + " ".join(f"v(sel{c})" for c in range(CLUSTERS))
             + f" v(bp1_{CLUSTERS - 1}) v(bp1b_{CLUSTERS - 1}) v(vs1_{CLUSTERS - 1}) v(vs1b_{CLUSTERS - 1})"
             + f" v(bp2_{CLUSTERS - 1}) v(bp2b_{CLUSTERS - 1}) v(vs2_{CLUSTERS - 1}) v(vs2b_{CLUSTERS - 1})")
    # one frame under FVAL and the next frame's first slot: the wake, five slots of 4N + 8 half cycles
    stop = 22.25e-6 + 5 * (4 * CLUSTERS + 8) * 250e-9 + 1e-6
    lines += [".control", "set num_threads=1", f"save {saves}", f"tran 10n {stop:.4g} 0 250n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata column.dat {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    if not 2 <= CLUSTERS <= 128:
        fail(f"{CLUSTERS} clusters: the column bench takes 2 to 128")
    run = Path(os.environ["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "rtl" / f"sequencer_column_n{CLUSTERS}.vvp"
    if not vvp.exists():
        fail(f"{vvp} is missing: make column builds it")
    (run / "column.sp").write_text(deck(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    (run / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (run / "currents.txt").write_text("".join(f"{pixel3_current(c):.6g}\n" for c in range(CLUSTERS)))
    sys.exit(array_bench.simulate(run, "column"))


if __name__ == "__main__":
    main()
