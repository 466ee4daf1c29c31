#!/usr/bin/env python3
"""Draws the Clustershare cluster core (netlists/cluster_core.sp): build/layout/cluster_core.gds and doc/cluster_layout.png."""
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "layout", "cluster_core.gds")
PNG = os.path.join(ROOT, "doc", "cluster_layout.png")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Dimensions in nm
END, MID = 330, 360                   # outer and inner source/drain strips, one contact row each
TAP = 410
GAP, GROUP_GAP, WELL_GAP = 300, 700, 1700
STRAP_PITCH, TRUNK_PITCH = 460, 700
CAPS = {"XCINT1": 19300, "XCINT2": 19540, "XCSH1": 19200, "XCSH2": 19200}   # square, side in nm
CELL_X, CELL_Y = 23140, 21740         # cap array pitch; the wider gap between columns holds the far plates' vias

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cluster_core")


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_row(cell, layer, x1, x2, yc, size, space):
    """As many cuts as fit between x1 and x2, centred; returns the outer edges of the first and last."""
    count = max(1, (x2 - x1 + space) // (size + space))
    span = count * size + (count - 1) * space
    start = x1 + (x2 - x1 - span) // 10 * 5
    for i in range(count):
        rect(cell, layer, start + i * (size + space), yc - size // 2, start + i * (size + space) + size, yc + size // 2)
    return start, start + span


class Column:
    """Devices stacked upwards with their diffusion from x = 0 to their width. Every gate finger leaves to the
    left on its own met1 stub and every source, drain and tap strip to the right, to straps beside the column."""

    def __init__(self, name, width):
        self.cell, self.width, self.y = layout.create_cell(name), width, 0
        self.left, self.right, self.items = [], [], []

    def strip(self, net, y1, y2, x1, x2, quiet=False):
        """A contacted strip. A quiet strip has no met1 along it, only a contact at its right end."""
        yc = (y1 + y2) // 2
        first, last = cut_row(self.cell, "licon", x1, x2, yc, 170, 170)
        start, end = first - 80, max(last + 80, first + 320)
        rect(self.cell, "li", start, yc - 85, end, yc + 85)
        mcon, _ = cut_row(self.cell, "mcon", end - 170 if quiet else start, end, yc, 170, 190)
        self.right.append((net, yc, mcon - 60))

    def mos(self, kind, w, l, nets, gate, quiet=False):
        """One device of len(nets) - 1 fingers stacked upwards; nets of its strips from the bottom."""
        y = y0 = self.y
        for i, net in enumerate(nets):
            height = END if i in (0, len(nets) - 1) else MID
            self.strip(net, y, y + height, 60, w - 60, quiet)
            y += height
            if i < len(nets) - 1:
                yc, half = y + l // 2, max(135, l // 2)
                rect(self.cell, "poly", -335, y, w + 130, y + l)
                rect(self.cell, "poly", -665, yc - half, -335, yc + half)
                rect(self.cell, "licon", -585, yc - 85, -415, yc + 85)
                rect(self.cell, "li", -700, yc - 85, -300, yc + 85)
                rect(self.cell, "mcon", -585, yc - 85, -415, yc + 85)
                self.left.append((gate, yc, -355))
                y += l
        rect(self.cell, "diff", 0, y0, w, y)
        self.items.append((kind, y0, y))
        self.y = y + GAP

    def tap(self, kind, net):
        rect(self.cell, "tap", 0, self.y, self.width, self.y + TAP)
        self.strip(net, self.y, self.y + TAP, 120, self.width - 120)
        self.items.append((kind, self.y, self.y + TAP))
        self.y += TAP + GAP

    def gap(self, extra):
        self.y += extra - GAP

    def mark(self, layers, first, margin, left):
        """Wells and device markers over items first..last."""
        y1, y2 = self.items[first][1], self.items[-1][2]
        for layer in layers:
            rect(self.cell, layer, -left, y1 - margin, self.width + margin, y2 + margin)

    def finish(self):
        # Select implants abut between items GAP apart, so that no sliver is left between them.
        for kind, y1, y2 in self.items:
            rect(self.cell, "psdm" if kind in ("p", "ptap") else "nsdm", -150, y1 - 150, self.width + 150, y2 + 150)
        rect(self.cell, "npc", -685, self.items[0][1], -315, self.items[-1][2])
        self.height = self.items[-1][2]
        return self


# Column A: injection devices and followers, each a common-centroid row A B C D D C B A with end dummies
inputs = Column("inputs", 4000)
inputs.tap("ptap", "VSS")
inputs.mos("n", 1000, 1000, ["VSS", "VSS"], "VSS")
for n, pixel in enumerate([1, 2, 3, 4, 4, 3, 2, 1]):
    pair = [f"DET{pixel}", f"DR{pixel}"]
    inputs.mos("n", 1000, 1000, pair if n < 4 else pair[::-1], "VDI")
inputs.mos("n", 1000, 1000, ["VSS", "VSS"], "VSS")
inputs.tap("ptap", "VSS")
inputs.gap(GROUP_GAP)
first = len(inputs.items)
inputs.mos("nvt", 4000, 500, ["VSS", "VSS"], "VSS")
for a, b in [(1, 2), (3, 4), (4, 3), (2, 1)]:          # two fingers share SBUS
    inputs.mos("nvt", 4000, 500, [f"FD{a}", "SBUS", f"FD{b}"], "INT")
inputs.mos("nvt", 4000, 500, ["VSS", "VSS"], "VSS")
inputs.mark(["hvi", "lvtn", "lvid"], first, 250, 900)
inputs.gap(GROUP_GAP)
inputs.tap("ptap", "VSS")
inputs.finish()

# Column B: NMOS switches, the clamp, and every device on CBUS and VREF, so that the column lines keep
# to short straps of their own. The track switches are ordered so that a held top plate faces SBUS only
# across its own gates, and their strips are contacted at one end only, to keep met1 of SBUS and Tk apart.
transfers = Column("transfers", 5000)
transfers.tap("ptap", "VSS")
for pixel in range(1, 5):
    transfers.mos("n", 420, 150, [f"DR{pixel}", "INT"], f"SWITCH{pixel}")
transfers.mos("n", 4000, 150, ["INT", "C2"], "RST2")
transfers.mos("n", 5000, 500, ["VDD", "INT", "VDD"], "VDI")
transfers.tap("ptap", "VSS")
transfers.mos("n", 2000, 150, ["T1", "T1"], "VS1B")
transfers.mos("n", 4000, 150, ["T1", "SBUS"], "VS1", quiet=True)
transfers.mos("n", 4000, 150, ["SBUS", "T2"], "VS2", quiet=True)
transfers.mos("n", 2000, 150, ["T2", "T2"], "VS2B")
transfers.tap("ptap", "VSS")
for k in (1, 2):
    transfers.mos("n", 4000, 150, ["VREF", f"T{k}", "VREF"], f"X{k}")
    transfers.mos("n", 4000, 150, [f"B{k}", "CBUS"], f"X{k}")
transfers.tap("ptap", "VSS")
transfers.gap(GROUP_GAP)
first = len(transfers.items)
transfers.tap("ntap", "VRST")
for k in (1, 2):
    transfers.mos("p", 4000, 150, ["CBUS", f"B{k}", "CBUS"], f"X{k}B")
transfers.mark(["nwell"], first, 180, 180)
transfers.gap(WELL_GAP)
first = len(transfers.items)
transfers.tap("ntap", "VREF")
transfers.mos("p", 4000, 150, ["T1", "T1"], "VS1")
transfers.mos("p", 4000, 150, ["VREF", "T1", "VREF", "T1", "VREF"], "X1B")
transfers.mos("p", 4000, 150, ["SBUS", "T1", "SBUS"], "VS1B", quiet=True)
transfers.mos("p", 4000, 150, ["SBUS", "T2", "SBUS"], "VS2B", quiet=True)
transfers.mos("p", 4000, 150, ["VREF", "T2", "VREF", "T2", "VREF"], "X2B")
transfers.mos("p", 4000, 150, ["T2", "T2"], "VS2")
transfers.mark(["nwell"], first, 180, 180)
transfers.finish()

# Column C: the pixel and reset PMOS on VRST, the dump, select and bottom-plate PMOS on VDD, the
# follower load and the bottom-plate NMOS
selects = Column("selects", 4000)
first = len(selects.items)
selects.tap("ntap", "VRST")
for pixel in range(1, 5):
    selects.mos("p", 420, 150, [f"DR{pixel}", "INT"], f"SW{pixel}B")
selects.mos("p", 4000, 150, ["VRST", "INT", "VRST"], "RST1B")
selects.mos("p", 4000, 150, ["C2", "INT", "C2"], "RST2B")
selects.mark(["nwell"], first, 180, 180)
selects.gap(WELL_GAP)
first = len(selects.items)
selects.tap("ntap", "VDD")
for pixel in range(1, 5):
    selects.mos("p", 420, 150, [f"DR{pixel}", "VDUMP"], f"SWITCH{pixel}")
for pixel in range(1, 5):
    selects.mos("p", 2000, 150, [f"FD{pixel}", "VDD"], f"SW{pixel}B")
for k in (1, 2):
    selects.mos("p", 2000, 150, [f"B{k}", "VRST"], f"BP{k}B")
selects.mark(["nwell"], first, 180, 180)
selects.gap(GROUP_GAP)
selects.tap("ptap", "VSS")
selects.mos("n", 4000, 2000, ["ISF", "VSS"], "ISF")
selects.mos("n", 4000, 2000, ["SBUS", "VSS"], "ISF")
for k in (1, 2):
    selects.mos("n", 1000, 150, [f"B{k}", "VRST"], f"BP{k}")
selects.tap("ptap", "VSS")
selects.finish()

# Cap array: Cint1 and Cint2 on one diagonal, Csh1 and Csh2 on the other; the strip is on the left
ROWS = {"XCINT1": (0, 0), "XCSH2": (0, 1), "XCSH1": (1, 0), "XCINT2": (1, 1)}   # (column from the strip, row)
PLATES = {"XCINT1": ("INT", "VSS"), "XCINT2": ("C2", "VSS"), "XCSH1": ("T1", "B1"), "XCSH2": ("T2", "B2")}
MIDDLE = CELL_Y                       # y of the channel between the rows

# Trunks: met3 tracks across the strip, 700 nm apart, two of them in the channel. The held samples
# (T1, B1, T2, B2) have quiet neighbours, because SBUS, INT and C2 swing by the full signal while a
# sample waits for its read.
BELOW = ["VDD", "VSS", "T1", "B1", "VDI", "INT", "SBUS", "FD1", "FD2", "FD3", "FD4", "DR1", "DR2", "DR3", "DR4",
         "SWITCH1", "SWITCH2", "SWITCH3", "SWITCH4"]
CHANNEL = ["C2", "VSS"]
SHIELDS = {"VDD", "VSS", "VDI"}       # quiet trunks, drawn across the whole strip
ABOVE = ["ISF", "VRST", "VDD", "T2", "B2", "VSS"]
TRACKS = [(net, MIDDLE - 350 - TRUNK_PITCH * (i + 1)) for i, net in enumerate(BELOW)]
TRACKS += [(net, MIDDLE - 350 + TRUNK_PITCH * i) for i, net in enumerate(CHANNEL)]
TRACKS += [(net, MIDDLE + 350 + TRUNK_PITCH * (i + 1)) for i, net in enumerate(ABOVE)]
# Straps nearest the devices first: the column lines, then the held samples between quiet supplies
ORDER = {"transfers.drains": ["SBUS", "VREF", "CBUS", "T1", "B1", "VSS", "B2", "T2", "VDD"],
         "selects.drains": ["B1", "VSS", "B2", "VDD"]}

# Place the columns with a bundle of met2 straps on each side
straps = {}                           # (bundle, net) -> x
x = 0


def bundle(name, nets, x):
    order = ORDER.get(name, [])
    nets = sorted(dict.fromkeys(nets), key=lambda net: order.index(net) if net in order else len(order))
    if name.endswith(".gates"):
        nets.reverse()
    for i, net in enumerate(nets):
        straps[name, net] = x + 160 + i * STRAP_PITCH
    return x + len(nets) * STRAP_PITCH + 300


stubs = []                            # (bundle, net, y, x of the device end of the stub)
for column in (inputs, transfers, selects):
    dy = MIDDLE - column.height // 2
    x = bundle(column.cell.name + ".gates", [net for net, *_ in column.left], x) + 700
    top.insert(db.CellInstArray(column.cell.cell_index(), db.Trans(x, dy)))
    stubs += [(column.cell.name + ".gates", net, y + dy, x + end) for net, y, end in column.left]
    stubs += [(column.cell.name + ".drains", net, y + dy, x + end) for net, y, end in column.right]
    x = bundle(column.cell.name + ".drains", [net for net, *_ in column.right], x + column.width + 500)
STRIP = x + 300                       # right end of the strip; met3 stops here, 1.34 um from the capacitors

# Stubs
for name, net, y, end in stubs:
    xs = straps[name, net]
    rect(top, "met1", xs + 160 if end < xs else xs - 160, y - 130, end, y + 130)
    rect(top, "via1", xs - 75, y - 75, xs + 75, y + 75)

# Straps and trunks
nets = {net for _, net in straps}
cap_nets = {"INT", "C2", "T1", "T2", "B1", "B2", "VSS"}
trunked = {net for net in nets if sum(n == net for _, n in straps) > 1} | cap_nets
missing = trunked ^ {net for net, _ in TRACKS}
assert not missing, f"nets without a track, or tracks without a net: {sorted(missing)}"
for (name, net), xs in straps.items():
    ys = [y for n, y in TRACKS if n == net] + [y for b, n, y, _ in stubs if (b, n) == (name, net)]
    rect(top, "met2", xs - 160, min(ys) - 200, xs + 160, max(ys) + 200)
    for n, y in TRACKS:
        if n == net:
            rect(top, "via2", xs - 100, y - 100, xs + 100, y + 100)
for net, y in TRACKS:
    xs = [x for (_, n), x in straps.items() if n == net]
    if net in SHIELDS:
        xs = list(straps.values())
    rect(top, "met3", min(xs) - 200, y - 180, STRIP if net in cap_nets | SHIELDS else max(xs) + 200, y + 180)

# Capacitors: top plate on the capm, met4 over via3; bottom plate on met3. The near column's plates run
# straight into the strip. Of the far column, Csh1's plates reach the strip on met2 under Cint1, whose
# VSS bottom plate shields them from INT; Cint2's run on met4 in the channel, its VSS between C2 and T2.
tracks = {}
for net, y in TRACKS:
    tracks.setdefault(net, []).append(y)
near = STRIP + 1500 + max(CAPS.values()) // 2


def via(layer, x, y):
    rect(top, layer, x - 100, y - 100, x + 100, y + 100)


for name, side in CAPS.items():
    column, row = ROWS[name]
    cx, cy, half = near + column * CELL_X, MIDDLE + (2 * row - 1) * CELL_Y // 2, side // 2
    left, bottom, right, top_edge = cx - half, cy - half, cx + half, cy + half
    rect(top, "capm", left, bottom, right, top_edge)
    rect(top, "met3", left - 140, bottom - 140, right + 140, top_edge + 140)
    rect(top, "met4", left, bottom, right, top_edge)
    for y in range(bottom + 240, top_edge - 200, 1000):
        cut_row(top, "via3", left + 140, right - 140, y, 200, 800)
    upper, lower = PLATES[name]
    y_upper, y_lower = tracks[upper][0], tracks[lower][1 if name == "XCINT2" else 0]
    gap = near + CELL_X // 2              # centre of the gap between the columns
    if name in ("XCINT1", "XCSH2"):
        via("via3", STRIP - 200, y_upper)
        rect(top, "met4", STRIP - 365, y_upper - 200, left + 400, y_upper + 200)
        rect(top, "met3", STRIP - 400, y_lower - 180, left, y_lower + 180)
    elif name == "XCSH1":
        rect(top, "met4", gap - 465, y_upper - 200, left + 400, y_upper + 200)
        rect(top, "met3", gap - 400, y_upper - 200, gap + 400, y_upper + 200)
        via("via3", gap - 200, y_upper)
        via("via2", gap + 200, y_upper)
        rect(top, "met3", left - 600, y_lower - 200, left, y_lower + 200)
        via("via2", left - 350, y_lower)
        for y, end in ((y_upper, gap + 385), (y_lower, left - 165)):
            rect(top, "met2", STRIP - 385, y - 160, end, y + 160)
            via("via2", STRIP - 200, y)
    else:
        rect(top, "met4", left + 200, bottom, left + 600, y_upper - 200)
        rect(top, "met4", STRIP - 365, y_upper - 200, left + 600, y_upper + 200)
        via("via3", STRIP - 200, y_upper)
        rect(top, "met3", left - 600, y_lower - 200, left, bottom + 400)
        via("via3", left - 350, y_lower)
        rect(top, "met4", STRIP - 365, y_lower - 200, left - 185, y_lower + 200)
        via("via3", STRIP - 200, y_lower)


# Port labels: on the trunk where the net has one, else on its strap
with open(os.path.join(ROOT, "netlists", "cluster_core.sp")) as netlist:
    text = netlist.read().replace("\n+", " ")
ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt cluster_core"))
for port in ports:
    if port in tracks:
        place = min(xs for (_, n), xs in straps.items() if n == port), tracks[port][0]
        layer = "met3.label"
    else:
        (name, xs), = [(b, xs) for (b, n), xs in straps.items() if n == port]
        place = xs, next(y for b, n, y, _ in stubs if (b, n) == (name, port))
        layer = "met2.label"
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(port, db.Trans(*place)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_timestamp = False
layout.write(GDS, options)
box = top.dbbox()
print(f"cluster_core: {box.width():.2f} x {box.height():.2f} um, written to {os.path.relpath(GDS, ROOT)}")

# Picture for the documents; the text chunk marks it as generated

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 960, 400)
with open(PNG, "rb") as image:
    data = image.read()
note = b"Comment\0Generated by layout/cluster.py (make layout) from netlists/cluster_core.sp"
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
at = data.rindex(b"IEND") - 4
with open(PNG, "wb") as image:
    image.write(data[:at] + chunk + data[at:])
