#!/usr/bin/env python3
"""Draws the Clustershare cluster core (netlists/cluster_core.sp): build/layout/cluster_core.gds and doc/cluster_layout.png."""
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "layout", "cluster_core.gds")
TILE_GDS = os.path.join(ROOT, "build", "layout", "cluster_tile.gds")
PNG = os.path.join(ROOT, "doc", "cluster_layout.png")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
}

# Dimensions in nm
END, MID = 330, 360                   # outer and inner source/drain strips, one contact row each
TAP = 410
GAP, GROUP_GAP, WELL_GAP = 300, 700, 1700
STRAP_PITCH, TRUNK_PITCH = 460, 700
CAPS = {"XCINT1": 19300, "XCINT2": 19540, "XCSH1": 19200, "XCSH2": 19200}   # square, side in nm
KEEPOUT = 1340                        # met3 that is no plate of a capacitor stays this far from its capm

# The cell abuts its neighbours of the column at its own height, unmirrored. Every capm stays MARGIN from
# the top and bottom edges, so that a plate of the next cluster is unrelated met3 at 1.34 um (capm.11);
# nothing but the column tracks comes nearer than 0.7 um.
MARGIN = 740
ROW = 21200                           # cap row pitch; the channel between the rows holds two met4 lines
MIDDLE = MARGIN + CAPS["XCINT1"] // 2 + ROW // 2
HEIGHT = MIDDLE + ROW // 2 + CAPS["XCINT2"] // 2 + MARGIN
GAP_WIDTH = 15000                     # between the cap columns: the bottom-plate devices and the CBUS track
PAD = 250                             # half side of a via stack's met3 pad
HOLE = PAD + 400                      # half side of its opening in a VSS patch (wide-metal spacing)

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


def via(layer, x, y):
    rect(top, layer, x - 100, y - 100, x + 100, y + 100)


def stack(x, y, low="met1", high="met4"):
    """Stacked vias from low to high metal at one point, with pads on the metals between."""
    order = ["met1", "met2", "met3", "met4"]
    levels = order[order.index(low):order.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        if lower == "met1":
            rect(top, "via1", x - 75, y - 75, x + 75, y + 75)
        else:
            via("via2" if lower == "met2" else "via3", x, y)
    for metal in levels[1:-1]:
        half = PAD if metal == "met3" else 240
        rect(top, metal, x - half, y - half, x + half, y + half)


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
        """One device of len(nets) - 1 fingers stacked upwards; nets of its strips from the bottom. A list of
        gates gives each finger its own, for two devices that share a strip. A strip whose net is None is
        left without contacts, inside a series stack."""
        gates = gate if isinstance(gate, list) else [gate] * (len(nets) - 1)
        y = y0 = self.y
        for i, net in enumerate(nets):
            height = END if i in (0, len(nets) - 1) else MID
            if net:
                self.strip(net, y, y + height, 60, w - 60, quiet)
            y += height
            if i < len(nets) - 1:
                yc, half = y + l // 2, max(135, l // 2)
                rect(self.cell, "poly", -335, y, w + 130, y + l)
                rect(self.cell, "poly", -665, yc - half, -335, yc + half)
                rect(self.cell, "licon", -585, yc - 85, -415, yc + 85)
                rect(self.cell, "li", -700, yc - 85, -300, yc + 85)
                rect(self.cell, "mcon", -585, yc - 85, -415, yc + 85)
                self.left.append((gates[i], yc, -355))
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

# Column B: NMOS switches, the clamp, and the track and top-side transfer switches with their VREF well.
# The track switches are ordered so that a held top plate faces SBUS only across its own gates, and their
# strips are contacted at one end only, to keep met1 of SBUS and Tk apart. VREF takes the middle strip of
# the transfer NMOS, which halves its junction on the line.
transfers = Column("transfers", 4000)
transfers.tap("ptap", "VSS")
for pixel in range(1, 5):
    transfers.mos("n", 420, 150, [f"DR{pixel}", "INT"], f"SWITCH{pixel}")
transfers.mos("n", 4000, 150, ["INT", "C2"], "RST2")
transfers.mos("n", 2500, 500, ["VDD", "INT", "VDD", "INT", "VDD"], "VDI")
transfers.tap("ptap", "VSS")
transfers.mos("n", 2000, 150, ["T1", "T1"], "VS1B")
transfers.mos("n", 4000, 150, ["T1", "SBUS"], "VS1", quiet=True)
transfers.mos("n", 4000, 150, ["SBUS", "T2"], "VS2", quiet=True)
transfers.mos("n", 2000, 150, ["T2", "T2"], "VS2B")
transfers.tap("ptap", "VSS")
for k in (1, 2):
    transfers.mos("n", 4000, 150, [f"T{k}", "VREF", f"T{k}"], f"X{k}")
transfers.tap("ptap", "VSS")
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

# Column C: the pixel and reset PMOS on VRST, the dump and select PMOS on VDD, and the follower load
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
selects.mark(["nwell"], first, 180, 180)
selects.gap(GROUP_GAP)
selects.tap("ptap", "VSS")
selects.mos("n", 4000, 2000, ["SBUS", "VSS"], "ISF")
selects.tap("ptap", "VSS")
selects.finish()

# Column D, between the cap columns: every device on a held bottom plate. B1's devices sit below the
# bottom-side transfer pair and B2's above it, so that each plate's wiring stays short; the pair shares
# its CBUS strip, the only diffusion the column bus sees in a cluster.
plates = Column("plates", 2000)
plates.tap("ptap", "VSS")
plates.mos("n", 1000, 150, ["B1", "VRST"], "BP1", quiet=True)
plates.gap(GROUP_GAP)
first = len(plates.items)
plates.tap("ntap", "VDD")
plates.mos("p", 2000, 150, ["VRST", "B1"], "BP1B", quiet=True)
plates.mark(["nwell"], first, 180, 180)
plates.gap(WELL_GAP)
first = len(plates.items)
plates.tap("ntap", "VRST")
plates.mos("p", 2000, 150, ["B1", "CBUS", "B2"], ["X1B", "X2B"], quiet=True)
plates.mark(["nwell"], first, 180, 180)
plates.gap(WELL_GAP)
first = len(plates.items)
plates.mos("p", 2000, 150, ["B2", "VRST"], "BP2B", quiet=True)
plates.tap("ntap", "VDD")
plates.mark(["nwell"], first, 180, 180)
plates.gap(GROUP_GAP)
plates.mos("n", 1000, 150, ["VRST", "B2"], "BP2", quiet=True)
plates.tap("ptap", "VSS")
plates.finish()

# Transfer decode, one column for each sample capacitor: the NAND3 and its inverter, with the PMOS and its
# well towards the cell's edge. X1's column sits below column C and X2's, mirrored, above it; their inputs
# come from lanes over column C and their outputs go out on trunks.
DECODE_WIDTH = 840
DECODE_EDGE = 900                     # cell edge to outer tap: the wells of stacked cells 1.44 um apart


def decode(k, select):
    out, bar = f"X{k}", f"X{k}B"
    column = Column(f"decode{k}", DECODE_WIDTH)
    column.tap("ntap", "VDD")
    column.mos("p", DECODE_WIDTH, 180, [bar, "VDD", bar, "VDD", out, "VDD"], ["CT", "SEL", select, bar, bar])
    column.mark(["nwell"], 0, 180, 180)
    column.gap(GROUP_GAP)
    column.mos("n", DECODE_WIDTH, 180, [bar, None, None, "VSS", out], ["CT", "SEL", select, bar])
    column.tap("ptap", "VSS")
    return column.finish()


decoders = [decode(1, "SWB"), decode(2, "SW")]

# Trunks: met3 tracks across the strip, 700 nm apart, two of them in the channel. The held top plates
# (T1, T2) have quiet neighbours, because SBUS, INT and C2 swing by the full signal while a sample waits
# for its read. The trunks continued into the gap (TO_PLATES) leave the strip under Cint1: T1's just below
# the channel, with no other line beside it, and those of column D's X1B, X2B, VRST and VDD below D. The
# outermost trunks join each decode to its transfer switches.
BELOW = ["VDD", "T1", "VSS", "VDI", "INT", "SBUS", "FD1", "FD2", "FD3", "FD4", "DR1", "X1B", "X2B", "VRST", "VDD",
         "DR2", "DR3", "DR4", "SWITCH1", "SWITCH2", "SWITCH3", "SWITCH4", "X1"]
CHANNEL = ["C2", "VSS"]
SHIELDS = {"VDD", "VSS", "VDI"}       # quiet trunks, drawn across the whole strip
ABOVE = ["VDD", "T2", "VSS", "X2B", "X2"]
TRACKS = [(net, MIDDLE - 350 - TRUNK_PITCH * (i + 1)) for i, net in enumerate(BELOW)]
TRACKS += [(net, MIDDLE - 350 + TRUNK_PITCH * i) for i, net in enumerate(CHANNEL)]
TRACKS += [(net, MIDDLE + 350 + TRUNK_PITCH * (i + 1)) for i, net in enumerate(ABOVE)]
TO_CAPS = {"INT", "C2", "T1", "T2", "VSS"}
TO_PLATES = ["T1", "X1B", "X2B", "VRST", "VDD"]

# Straps nearest the devices first; None leaves a lane empty, to keep VREF's line apart from its neighbours
ORDER = {"transfers.drains": ["SBUS", None, "VREF", None, "T1", "VSS", "T2", "VDD"]}

# Column lines: each runs the full height on its strap, so that stacked cells join them by abutment.
# The transfer drives and the detector inputs belong to one cluster and do not, nor does SEL, the row's
# line, which crosses the cell at its foot.
COLUMN_LINES = {"VDI": "inputs.gates", "VSS": "inputs.drains", "VREF": "transfers.drains", "RST2": "transfers.gates",
                "VS1": "transfers.gates", "VS1B": "transfers.gates", "VS2": "transfers.gates",
                "VS2B": "transfers.gates", "RST1B": "selects.gates", "RST2B": "selects.gates",
                "ISF": "selects.gates", "VRST": "selects.drains", "VDUMP": "selects.drains", "VDD": "selects.drains"}
COLUMN_LINES.update({f"SWITCH{pixel}": "selects.gates" for pixel in range(1, 5)})
COLUMN_LINES.update({f"SW{pixel}B": "selects.gates" for pixel in range(1, 5)})
COLUMN_LINES.update({net: "decode.gates" for net in ("CT", "SW", "SWB")})

# Place the strip's columns with a bundle of met2 straps on each side
straps = {}                           # (bundle, net) -> x
x = 0


def bundle(name, nets, x):
    order = ORDER.get(name, [])
    nets = sorted(dict.fromkeys(nets), key=lambda net: order.index(net) if net in order else len(order))
    if name.endswith(".gates"):
        nets.reverse()
    lanes = [net for net in order if net is None or net in nets] + [net for net in nets if net not in order]
    for i, net in enumerate(lanes):
        if net:
            straps[name, net] = x + 160 + i * STRAP_PITCH
    return x + len(lanes) * STRAP_PITCH + 300


stubs = []                            # (bundle, net, y, x of the device end of the stub)
for column in (inputs, transfers, selects):
    dy = MIDDLE - column.height // 2
    x = bundle(column.cell.name + ".gates", [net for net, *_ in column.left], x) + 700
    top.insert(db.CellInstArray(column.cell.cell_index(), db.Trans(x, dy)))
    stubs += [(column.cell.name + ".gates", net, y + dy, x + end) for net, y, end in column.left]
    stubs += [(column.cell.name + ".drains", net, y + dy, x + end) for net, y, end in column.right]
    x = bundle(column.cell.name + ".drains", [net for net, *_ in column.right], x + column.width + 500)
STRIP = x + 300                       # right end of the strip; met3 stops here, KEEPOUT from the capacitors

# The decode's input lanes continue column C's gate bundle over column C, where no met2 runs. SW and SWB
# come first, where they cross only column C's gate stubs and not INT's strips: they change level while a
# pixel integrates, and what little each puts on INT the other takes back. CT's and SEL's pulses leave no
# charge behind. SEL is kept a lane away from CT, which pulses in every cluster of the column. The output
# lanes follow the decode.
last = max(xs for (name, _), xs in straps.items() if name == "selects.gates")
for i, net in enumerate(["SW", "SWB", "CT", "X1B", "SEL"]):
    straps["decode.gates", net] = last + (i + 1) * STRAP_PITCH
straps["decode.gates", "X2B"] = straps["decode.gates", "X1B"]
decode_x = straps["decode.gates", "SEL"] + 900
for i, nets in enumerate((["X1", "X2"], ["X1B", "X2B"])):
    for net in nets:
        straps["decode.drains", net] = decode_x + DECODE_WIDTH + 660 + i * STRAP_PITCH
places = (db.Trans(decode_x, DECODE_EDGE), db.Trans(0, True, decode_x, HEIGHT - DECODE_EDGE))
for column, trans in zip(decoders, places):
    top.insert(db.CellInstArray(column.cell.cell_index(), trans))
    ends = [("decode.gates", *stub) for stub in column.left] + [("decode.drains", *stub) for stub in column.right]
    for name, net, y, end in ends:
        point = trans * db.Point(end, y)
        stubs.append(("selects.drains" if net in ("VDD", "VSS") else name, net, point.y, point.x))

# Cap array: Cint1 and Cint2 on one diagonal, Csh1 and Csh2 on the other; the strip is on the left
near = STRIP + KEEPOUT + 160 + CAPS["XCINT2"] // 2
far = near + CAPS["XCINT1"] // 2 + GAP_WIDTH + CAPS["XCINT2"] // 2
CENTRES = {"XCINT1": (near, MIDDLE - ROW // 2), "XCSH2": (near, MIDDLE + ROW // 2),
           "XCSH1": (far, MIDDLE - ROW // 2), "XCINT2": (far, MIDDLE + ROW // 2)}
EDGES = {name: (cx - CAPS[name] // 2, cy - CAPS[name] // 2, cx + CAPS[name] // 2, cy + CAPS[name] // 2)
         for name, (cx, cy) in CENTRES.items()}

# The next cluster of the row starts as far from the far column's capm as the strip's met3 stays from the
# near column's. SEL crosses the whole cell at its foot on met1, which nothing else uses there, and a VSS
# rail at its head, so that the clusters of a row share their ground in metal and not only through the
# substrate.
LEFT = min(straps.values()) - 200     # the first strap's trunks
RIGHT = max(edge[2] for edge in EDGES.values()) + KEEPOUT + 160
WIDTH = RIGHT - LEFT                  # the row's pitch
SEL_Y, RAIL_Y = 400, HEIGHT - 400
rect(top, "met1", LEFT, SEL_Y - 200, RIGHT, SEL_Y + 200)
rect(top, "met1", LEFT, RAIL_Y - 200, RIGHT, RAIL_Y + 200)
stubs.append(("decode.gates", "SEL", SEL_Y, straps["decode.gates", "SEL"]))

gap_left = EDGES["XCINT1"][2]          # right edge of the near column's capm
gap_right = EDGES["XCINT2"][0]         # left edge of the far column's capm
patch_left, patch_right = gap_left + 2540, gap_right - KEEPOUT

# Column D in the gap: gate lanes on its left, drain lanes on its right. VSS runs full height on both
# sides; the one between D's diffusion and the bottom-plate drives keeps them off the held plates. CBUS is
# a met4 line of its own right of the drain lanes, and whatever crosses it passes under on met1.
PLATE_GATES = ["X1B", "X2B", "BP1", "BP1B", "BP2", "BP2B", "VSS.gates"]
PLATE_DRAINS = ["B1", "VRST", "VDD", "VSS"]
lanes = {net: gap_left + 2400 + i * STRAP_PITCH for i, net in enumerate(PLATE_GATES)}
plates_x = gap_left + 2240 + len(PLATE_GATES) * STRAP_PITCH + 300 + 700
lanes.update({net: plates_x + plates.width + 660 + i * STRAP_PITCH for i, net in enumerate(PLATE_DRAINS)})
lanes["B2"] = lanes["B1"]
plates_y = MIDDLE - plates.height // 2
top.insert(db.CellInstArray(plates.cell.cell_index(), db.Trans(plates_x, plates_y)))
stubs += [("plates", net, y + plates_y, plates_x + end) for net, y, end in plates.left + plates.right]
for net in PLATE_GATES + PLATE_DRAINS:
    straps["plates", net] = lanes[net]
straps["plates", "B2"] = lanes["B2"]
PLATE_LINES = {"BP1", "BP1B", "BP2", "BP2B", "VSS", "VSS.gates"}
y_b1 = plates_y - 800                 # B1 leaves below column D for Csh1, B2 above it for Csh2
y_b2 = plates_y + plates.height + 800

# CBUS: 0.7 um of met4, 362 Ohm over 128 clusters, with nothing but VSS beside it. Its stub from D rises in
# an opening of the channel's patch. C2 rises from its jumper right of CBUS as far from it as capm.11 lets
# a met3 pad come to Cint2.
CBUS_WIDTH = 700
CBUS_X = lanes["VSS"] + 160 + 300 + CBUS_WIDTH // 2
straps["plates", "CBUS"] = CBUS_X
c2_rise = patch_right - PAD
b1_rise = EDGES["XCSH1"][0] - KEEPOUT - PAD
assert c2_rise - CBUS_X - CBUS_WIDTH // 2 >= 1500, "the gap is too narrow for CBUS and the C2 crossing"

# Stubs
for name, net, y, end in stubs:
    xs = straps[name, net]
    rect(top, "met1", xs + 160 if end < xs else xs - 160, y - 130, end, y + 130)
    rect(top, "via1", xs - 75, y - 75, xs + 75, y + 75)

# Strip straps and trunks
nets = {net for (name, net) in straps if name != "plates"}
trunked = {net for net in nets if sum(n == net for b, n in straps if b != "plates") > 1} | TO_CAPS | set(TO_PLATES)
missing = trunked ^ {net for net, _ in TRACKS}
assert not missing, f"nets without a track, or tracks without a net: {sorted(missing)}"
tracks = {}
for net, y in TRACKS:
    tracks.setdefault(net, []).append(y)
lines_below = {net: min(tracks[net]) for net in TO_PLATES}    # the lowest trunk of each net continues under Cint1


def joins(name, net, ends):
    """The trunks that a strap meets: all of its net's, but a decode's lane only the nearest one, so that the
    two decodes' lanes can share their x."""
    ys = tracks.get(net, [])
    if name.startswith("decode.") and ys:
        return [min(ys, key=lambda y: abs(y - ends[0]))]
    return ys


for (name, net), xs in straps.items():
    if name == "plates":
        continue
    ends = [y for b, n, y, _ in stubs if (b, n) == (name, net)]
    ys = joins(name, net, ends) + ends
    y1, y2 = min(ys) - 200, max(ys) + 200
    if COLUMN_LINES.get(net) == name:
        y1, y2 = 0, HEIGHT
    rect(top, "met2", xs - 160, y1, xs + 160, y2)
    for y in joins(name, net, ends):
        via("via2", xs, y)
for net, y in TRACKS:
    xs = [x for (b, n), x in straps.items() if n == net and b != "plates"]
    if net in SHIELDS:
        xs = [x for (b, _), x in straps.items() if b != "plates"]
    reach = net in TO_CAPS | SHIELDS or (net in TO_PLATES and y == lines_below[net])
    rect(top, "met3", min(xs) - 200, y - 180, STRIP if reach else max(xs) + 200, y + 180)

# Supply and reference lines of the strip on met4, full height beside their met2 straps, for their
# resistance along the column (widths and ohms in the README). Each is tied to its strap by via stacks
# in the bands above and below the trunks, where the strip has no met3.
lines = {net: (straps[COLUMN_LINES[net], net], width) for net, width in (("VSS", 3000), ("VREF", 800))}
x = straps["selects.drains", "VRST"] - 500
for net, width in (("VRST", 1000), ("VDD", 3000), ("VDUMP", 2000)):
    lines[net] = (x + width // 2, width)
    x += width + 400
assert x - 400 <= STRIP - 765, "the strip's met4 lines run into the via3 of the trunks to the capacitors"
lowest, highest = min(y for _, y in TRACKS) - 180 - 300 - PAD, max(y for _, y in TRACKS) + 180 + 300 + PAD
for i, (net, (xc, width)) in enumerate(lines.items()):
    rect(top, "met4", xc - width // 2, 0, xc + width // 2, HEIGHT)
    xs = straps[COLUMN_LINES[net], net]
    for y in (PAD + 350 + 800 * i, highest + 800 + 800 * i, highest + 8800 + 800 * i):
        assert y <= lowest or y >= highest
        rect(top, "met3", min(xs, xc) - PAD, y - PAD, max(xs, xc) + PAD, y + PAD)
        via("via2", xs, y)
        via("via3", xc, y)

# Lines under Cint1, whose VSS plate shields them, from the strip to column D. T1 turns up to met4 before
# the lanes; VRST and VDD cross the gate lanes on met1 to reach D's drain lanes.
for net in TO_PLATES:
    y = lines_below[net]
    via("via2", STRIP - 200, y)
    if net == "T1":
        rect(top, "met2", STRIP - 385, y - 160, gap_left + 1785, y + 160)
    elif net in ("X1B", "X2B"):
        rect(top, "met2", STRIP - 385, y - 160, lanes[net] + 160, y + 160)
    else:
        hop = gap_left + (1600 if net == "VRST" else 1900)
        rect(top, "met2", STRIP - 385, y - 160, hop + 160, y + 160)
        rect(top, "via1", hop - 75, y - 75, hop + 75, y + 75)
        rect(top, "met1", hop - 160, y - 130, lanes[net] + 160, y + 130)
        rect(top, "via1", lanes[net] - 75, y - 75, lanes[net] + 75, y + 75)

# Column D's lanes: the column lines full height, the others from their stubs to their routes
ends = {"X1B": [lines_below["X1B"]], "X2B": [lines_below["X2B"]], "VRST": [lines_below["VRST"]],
        "VDD": [lines_below["VDD"]], "B1": [y_b1], "B2": [y_b2]}
for net in PLATE_GATES + PLATE_DRAINS + ["B2"]:
    xs = lanes[net]
    if net in PLATE_LINES:
        rect(top, "met2", xs - 160, 0, xs + 160, HEIGHT)
        continue
    ys = ends.get(net, []) + [y for b, n, y, _ in stubs if (b, n) == ("plates", net)]
    rect(top, "met2", xs - 160, min(ys) - 200, xs + 160, max(ys) + 200)

for xs in (straps["inputs.drains", "VSS"], lanes["VSS"], lanes["VSS.gates"]):
    rect(top, "via1", xs - 75, RAIL_Y - 75, xs + 75, RAIL_Y + 75)

# Capacitors: bottom plate on met3, top plate on the capm, contacted by one row of via3 under a met4
# strip across the plate at the height where its wire comes in. Magic counts met4 over the bottom plate
# as wiring capacitance between the plates although the capm screens it, so the strip is all the met4 a
# plate gets.
low, high = MIDDLE - 350, MIDDLE + 350
y_cbus = next(y for b, n, y, _ in stubs if (b, n) == ("plates", "CBUS"))
above = sorted(y + plates_y for _, y, _ in plates.right if y + plates_y > y_cbus)
y_c2 = (above[0] + above[1]) // 2     # C2's crossing of CBUS, between B2's stubs above the pair
STRAPS_ON_PLATES = {"XCINT1": None, "XCSH1": y_b1, "XCSH2": y_b2, "XCINT2": y_c2}
for name, (left, bottom, right, top_edge) in EDGES.items():
    rect(top, "capm", left, bottom, right, top_edge)
    rect(top, "met3", left - 140, bottom - 140, right + 140, top_edge + 140)
    y = STRAPS_ON_PLATES[name]
    if y is None:
        continue
    rect(top, "met4", left, y - 250, right, y + 250)
    cut_row(top, "via3", left + 140, right - 140, y, 200, 200)

# Near column from the strip: INT on met4 into Cint1's top plate, VSS and T2 on met3 into the bottom plates
left, _, right, _ = EDGES["XCINT1"]
y = tracks["INT"][0]
via("via3", STRIP - 200, y)
rect(top, "met4", STRIP - 365, y - 200, left, y + 200)
rect(top, "met4", left, y - 250, right, y + 250)
cut_row(top, "via3", left + 140, right - 140, y, 200, 200)
y = tracks["VSS"][0]
rect(top, "met3", STRIP - 400, y - 180, left, y + 180)
y = tracks["T2"][0]
rect(top, "met3", STRIP - 400, y - 180, EDGES["XCSH2"][0], y + 180)

# Channel: two met4 lines from the strip. Along the near column C2 faces Cint1 and VSS faces Csh2. In the
# gap C2 turns up over column D and goes down to met1 above the patch, to pass under the drain lanes and
# CBUS behind VSS met3, and comes up again right of CBUS for Cint2. VSS goes down onto the patch and runs
# on along the far column from the other side of CBUS.
jog = gap_left + 7000
for y in (low, high):
    via("via3", STRIP - 200, y)
rect(top, "met4", STRIP - 365, low - 165, jog + 165, low + 165)
rect(top, "met4", jog - 165, low - 165, jog + 165, y_c2 + 165)
stack(jog, y_c2)
rect(top, "met1", jog - 160, y_c2 - 130, c2_rise + 160, y_c2 + 130)
stack(c2_rise, y_c2)
for y, end in ((y_c2 - 550, CBUS_X + 500), (y_c2 + 550, lanes["VSS"] + 160)):
    rect(top, "met1", jog + 400, y - 130, end, y + 130)
    rect(top, "via1", lanes["VSS"] - 75, y - 75, lanes["VSS"] + 75, y + 75)
rect(top, "met4", c2_rise - 165, y_c2 - 200, gap_right, y_c2 + 200)
rect(top, "met4", STRIP - 365, high - 165, jog - 465, high + 165)
via("via3", jog - 700, high)
rect(top, "met4", jog + 465, low - 165, CBUS_X - CBUS_WIDTH // 2 - 300, low + 165)
via("via3", jog + 700, low)
rect(top, "met4", CBUS_X + CBUS_WIDTH // 2 + 300, low - 165, EDGES["XCSH1"][2], low + 165)
via("via3", CBUS_X + CBUS_WIDTH // 2 + 500, low)

# Magic couples parallel edges of one metal up to 8 um apart. VSS stands between C2 and what it passes:
# on met4 beside its rises, which face CBUS, and on met1 on both sides of its jumper, which passes B2's
# and CBUS's stubs.
rect(top, "met4", jog + 465, low - 165, jog + 765, y_c2 + 165)
rect(top, "met4", CBUS_X + CBUS_WIDTH // 2 + 300, y_c2 - 600, CBUS_X + CBUS_WIDTH // 2 + 700, y_c2 + 600)
via("via3", CBUS_X + CBUS_WIDTH // 2 + 500, y_c2 - 300)

# CBUS, full height, and its stub's rise
rect(top, "met4", CBUS_X - CBUS_WIDTH // 2, 0, CBUS_X + CBUS_WIDTH // 2, HEIGHT)
stack(CBUS_X, y_cbus)

# T1: out of Csh1's bottom plate into the gap on met3, under CBUS and the drain lanes on met1, up over
# column D to met4 across the patch, down to the line under Cint1
y_t1 = lines_below["T1"]
t1_drop = jog + 700
csh1 = EDGES["XCSH1"]
rect(top, "met3", gap_right - 800, y_t1 - 200, csh1[0], y_t1 + 200)
stack(gap_right - 500, y_t1, high="met3")
rect(top, "met1", t1_drop - 160, y_t1 - 130, gap_right - 340, y_t1 + 130)
stack(t1_drop, y_t1)
rect(top, "met4", gap_left + 1740, y_t1 - 200, t1_drop + 200, y_t1 + 200)
rect(top, "met3", gap_left + 1400, y_t1 - 200, gap_left + 2140, y_t1 + 200)
via("via3", gap_left + 1940, y_t1)
via("via2", gap_left + 1600, y_t1)

# B1 under the lanes and CBUS on met1, up to met4 short of Csh1; B2 from its lane up to met4 and across
# the gate lanes to Csh2
xb = lanes["B1"]
rect(top, "via1", xb - 75, y_b1 - 75, xb + 75, y_b1 + 75)
rect(top, "met1", xb - 160, y_b1 - 130, b1_rise + 160, y_b1 + 130)
stack(b1_rise, y_b1)
rect(top, "met4", b1_rise - 165, y_b1 - 200, csh1[0], y_b1 + 200)
rect(top, "met3", xb + 200, y_b2 - 200, xb - 600, y_b2 + 200)
via("via2", xb, y_b2)
via("via3", xb - 400, y_b2)
rect(top, "met4", xb - 235, y_b2 - 200, EDGES["XCSH2"][2], y_b2 + 200)

# VSS patches on met3 over the gap's lanes wherever a held plate's wire or C2 crosses them: one across the
# channel, T1's crossing and C2's, joined to Cint2's bottom plate, one under each bottom-plate route.
# Every via stack that rises through a patch gets an opening.
patch = db.Region()
for box in [(patch_left, y_t1 - 500, patch_right, y_c2 - HOLE),
            (jog + HOLE, y_c2 - HOLE, patch_right, y_c2 + 500),
            (patch_right, EDGES["XCINT2"][1] - 140, gap_right - 140, y_c2 - HOLE),
            (lanes["B1"] + 1000, y_b1 - 600, patch_right, y_b1 + 600),
            (gap_left + 1440, y_b2 - 1200, lanes["B1"] - 1000, y_b2 + 600),
            (gap_left + 1440, y_b2 - 1200, lanes["VSS"] + 300, y_b2 - 600)]:
    patch.insert(db.Box(*box))
for x, y in [(t1_drop, y_t1), (jog, y_c2), (c2_rise, y_c2), (CBUS_X, y_cbus), (b1_rise, y_b1)]:
    patch -= db.Region(db.Box(x - HOLE, y - HOLE, x + HOLE, y + HOLE))
top.shapes(layout.layer(*LAYERS["met3"])).insert(patch.merged())
for y in (y_t1 + 700, y_b1, y_b2 - 900):
    via("via2", lanes["VSS"], y)
for y in (MIDDLE, y_b2 - 900):
    via("via2", lanes["VSS.gates"], y)

# Port labels: on the column line where the net has one, else on its trunk, else on its strap
with open(os.path.join(ROOT, "netlists", "cluster_core.sp")) as netlist:
    text = netlist.read().replace("\n+", " ")
ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt cluster_core"))
labels = []
for port in ports:
    if port == "CBUS":
        place, layer = (CBUS_X, HEIGHT // 2), "met4.label"
    elif port == "SEL":
        place, layer = (straps["decode.gates", "SEL"], SEL_Y), "met1.label"
    elif port in COLUMN_LINES:
        place, layer = (straps[COLUMN_LINES[port], port], HEIGHT // 2), "met2.label"
    elif port in PLATE_LINES:
        place, layer = (lanes[port], HEIGHT // 2), "met2.label"
    elif port in tracks:
        place = min(xs for (b, n), xs in straps.items() if n == port and b != "plates"), tracks[port][0]
        layer = "met3.label"
    else:
        (name, xs), = [(b, xs) for (b, n), xs in straps.items() if n == port]
        place = xs, next(y for b, n, y, _ in stubs if (b, n) == (name, port))
        layer = "met2.label"
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(port, db.Trans(*place)))
    labels.append((port, place, layer))

# Two columns of two cores, for the abutment checks (netlists/cluster_tile.sp). Each column's lines join
# up the column and are labelled once with its side, SEL joins along each row and is labelled once with its
# level, and each cluster's own ports take both. VSS is one net: every cluster taps the substrate.
tile = layout.create_cell("cluster_tile")
for column, side in enumerate(("_LEFT", "_RIGHT")):
    for row, level in enumerate(("_LOW", "_UP")):
        tile.insert(db.CellInstArray(top.cell_index(), db.Trans(column * WIDTH, row * HEIGHT)))
        for port, (x, y), layer in labels:
            if port == "VSS":
                name = port if column == row == 0 else None
            elif port == "SEL":
                name = port + level if column == 0 else None
            elif port in COLUMN_LINES or port in PLATE_LINES or port == "CBUS":
                name = port + side if row == 0 else None
            else:
                name = port + level + side
            if name:
                tile.shapes(layout.layer(*LAYERS[layer])).insert(
                    db.Text(name, db.Trans(x + column * WIDTH, y + row * HEIGHT)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
for cell, path in ((top, GDS), (tile, TILE_GDS)):
    options = db.SaveLayoutOptions()
    options.write_timestamp = False
    options.select_cell(cell.cell_index())
    layout.write(path, options)
assert (top.bbox().width(), top.bbox().height()) == (WIDTH, HEIGHT), "a shape lies outside the cell's pitch"
print(f"cluster_core: {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um (row and column pitch), "
      f"written to {os.path.relpath(GDS, ROOT)} and {os.path.relpath(TILE_GDS, ROOT)}")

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
