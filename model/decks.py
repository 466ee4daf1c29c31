"""Decks and ngspice runs of the model's command bench."""
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


def flatten(path, values, depth=0):
    """The deck's lines with every include of a project file inlined and @NAME@ filled in from values.

    Includes of the kit's or signoff's files (absolute paths outside the project) stay as they are. The
    project's benches name $ROOT for d_cosim's vvp file, which signoff fills in for its own decks."""
    if depth > 8:
        raise RunError(f"{path}: includes nest too deep")
    out = []
    with open(path) as f:
        lines = f.read().splitlines()
    for number, line in enumerate(lines):
        for name, value in values.items():
            line = line.replace(f"@{name}@", value)
        line = line.replace("$ROOT", ROOT)
        if "@" in line and re.search(r"@[A-Z]+@", line):
            raise RunError(f"{path}:{number + 1}: unfilled placeholder in '{line}'")
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).strip("\"'")
            inside = target if os.path.isabs(target) else os.path.join(ROOT, target)
            if os.path.commonpath([os.path.abspath(inside), ROOT]) == ROOT:
                if not os.path.isfile(inside):
                    raise RunError(f"{path}:{number + 1}: no file {target}")
                out.append(f"* {line.strip()}")
                out.extend(flatten(inside, values, depth + 1))
                continue
            if not os.path.isfile(target):
                raise RunError(f"{path}:{number + 1}: no file {target}")
        out.append(line)
    return out


def write_deck(template, name, workdir, values, title=None, prefix=()):
    """Flatten template into workdir/name. A title replaces the template's first line, and prefix lines
    follow it (the kit's and the cells' includes for a bench deck that signoff would complete)."""
    lines = flatten(template, values)
    if title is not None:
        lines = [title] + list(prefix) + lines[1:]
    path = os.path.join(workdir, name)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, workdir, log, minutes=20):
    """ngspice in batch mode in workdir, one thread; any error or a missing end mark fails the run."""
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(os.path.join(workdir, log), "w") as f:
        try:
            code = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir, stdout=f,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise RunError(f"{deck}: ngspice ran past {minutes} minutes")
    with open(os.path.join(workdir, log)) as f:
        text = f.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.IGNORECASE)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise RunError(f"{deck}: ngspice failed (exit {code}): " + "; ".join(bad[:3]))
    return text


def load_wrdata(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {short name: array}. Node names lose
    their v() and hierarchy (v(xclu.xcore.int) is 'int'); currents become i_NAME."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(head):
        raise RunError(f"{path}: {data.shape} does not match its header")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RunError(f"{path}: time runs backwards")
    cols = {}
    for i, name in enumerate(head):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1].split(".")[-1]
        elif key.startswith("i(") and key.endswith(")"):
            key = "i_" + key[2:-1].split(".")[-1]
        cols[key] = data[:, i]
    return cols
