#!/usr/bin/env python3
"""Draw the CCCII+ cell of aurtune for IHP SG13G2 and write build/gds/cccii.gds."""

import argparse
import os
import re
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(PDK, "libs.tech", "klayout")
KIT_GDS = os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# layers, from libs.tech/klayout/tech/sg13g2.lyp of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {4: (50, 2)}
TEXT = {4: (50, 25)}
TEXT_LAYER = (63, 0)
BOUNDARY = (189, 0)

# routing pitches
COLUMN = 1.5          # riser pitch inside a device, wide to keep coupling down
TRACK = 1.0           # channel track pitch, because coupling along the tracks costs more than risers
TRACK_WIDTH = 0.2     # stays under the 0.39 um wide-metal bound
CHANNEL_MARGIN = 0.6
OUTSIDE_MARGIN = 0.5  # tracks above and below the rows, from the wells and the substrate tie
GAP = 1.5             # activ to activ inside a row
WIRE = 0.105          # half width of straps and risers, equal to the via pads

# quiet nets of one row, on tracks outside the channel so that the risers across it stay short
ABOVE = ["vdda", "io", "replica"]
BELOW = ["sink", "vcn", "vcp"]


# device sizes from the schematic

def read_sizes(path):
    sizes = {}
    with open(path) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if not line.startswith(("XM", "XQ")):
                continue
            fields = line.split()
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            name = fields[0][1:]
            sizes[name] = {"model": fields[5], **params}
    return sizes


# kit cells

def _klayout_library():
    os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
    import klayout.db as kdb
    sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
    sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return kdb, kdb.Library.library_by_name("SG13_dev")


class Kit:
    def __init__(self, library, workdir):
        self.library = library
        self.workdir = workdir
        self.cache = {}
        self.kdb = None
        self.pcells = None

    def pcell(self, kind, **params):
        name = "cccii_" + kind + "_" + "_".join(
            f"{key}{re.sub(r'[^0-9a-zA-Z]', 'p', value)}" for key, value in sorted(params.items()))
        if name in self.cache:
            return self.cache[name]
        if self.kdb is None:
            self.kdb, self.pcells = _klayout_library()
        kdb = self.kdb

        # one PCell at a time, flattened into a plain cell
        layout = kdb.Layout()
        layout.dbu = 0.001
        declaration = self.pcells.layout().pcell_declaration(kind)
        variant = layout.cell(layout.add_pcell_variant(self.pcells, declaration.id(), params))
        flat = layout.create_cell(name)
        flat.copy_tree(variant)
        flat.flatten(True)
        path = os.path.join(self.workdir, name + ".gds")
        flat.write(path)
        cell = [c for c in gdstk.read_gds(path).cells if c.name == name][0]
        self.library.add(cell)
        self.cache[name] = cell
        return cell

    def fixed(self, name):
        if name not in self.cache:
            kit = gdstk.read_gds(KIT_GDS)
            top = [c for c in kit.cells if c.name == name][0]
            for cell in [top] + top.dependencies(True):
                self.library.add(cell)
            self.cache[name] = top
        return self.cache[name]


# drawing helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, lower="h", upper="v"):
        """Cut of via level 1 to 4 at x, y, with a pad on each metal, h or v for its long side."""
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal, direction in ((level, lower), (level + 1, upper)):
            # Metal2 and up need 0.144 um2, so their pads are 0.75 um long
            reach = 0.375 if metal > 1 else 0.25
            if direction == "v":
                self.box(METAL[metal], x - WIRE, y - reach, x + WIRE, y + reach)
            else:
                self.box(METAL[metal], x - reach, y - WIRE, x + reach, y + WIRE)


class Terminal:
    def __init__(self, net, y, x0, x1, column, role=None):
        self.role = role
        self.net = net
        self.y = y
        self.x0 = x0
        self.x1 = x1
        self.column = column


class Device:
    """A placed kit device with one Metal2 strap a terminal."""

    def __init__(self, name, x, y):
        self.name = name
        self.x = x
        self.y = y
        self.terminals = []
        self.width = 0.0
        self.height = 0.0

    def next_x(self):
        """Left edge for the next device: a gap of active and room for the straps."""
        straps = max((t.x1 for t in self.terminals), default=self.x)
        return max(self.x + self.width + GAP, straps + 0.6)


def shapes_of(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


def share_columns(nets, terminals, start, pitch=COLUMN):
    """One riser column for each net of a device, terminals on one net share it."""
    order = list(dict.fromkeys(nets[t] for t in terminals))
    return [start + pitch * order.index(nets[t]) for t in terminals]


def draw_mos(top, kit, name, size, nets, x, y, dummies=False):
    """MOS from the kit PCell, gate bar on top, source bar below, drain strap across the middle.

    With dummies, one more finger at each end has its gate and outer diffusion on the source.
    """
    kind = "pmosHV" if "pmos" in size["model"] else "nmosHV"
    count = int(size.get("ng", "1"))
    width = size["w"]
    if dummies:
        finger = float(size["w"].rstrip("u")) / count
        count += 2
        width = f"{finger * count:g}u"
    cell = kit.pcell(kind, w=width, l=size["l"], ng=str(count))
    top.cell.add(gdstk.Reference(cell, (x, y)))
    device = Device(name, x, y)

    active = max(shapes_of(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    width, height = active[2] - active[0], active[3] - active[1]
    strips = [b for b in shapes_of(cell, METAL[1]) if b[3] - b[1] >= height - 1e-6]
    fingers = [b for b in shapes_of(cell, GATPOLY) if b[3] > height]
    device.width, device.height = width, height

    # dummy gates contacted under the source bar
    if dummies:
        for spare in (fingers[0], fingers[-1]):
            top.box(GATPOLY, x + spare[0], y - 0.6, x + spare[2], y + spare[1] + 0.01)
            centre = x + (spare[0] + spare[2]) / 2
            top.box(CONT, centre - 0.08, y - 0.52, centre + 0.08, y - 0.36)
        fingers = fingers[1:-1]

    # gate bar above the active
    bar = (height + 0.3, height + 0.66)
    gx0, gx1 = fingers[0][0], fingers[-1][2]
    top.box(GATPOLY, x + gx0, y + bar[0], x + gx1, y + bar[1])
    for finger in fingers:
        top.box(GATPOLY, x + finger[0], y + finger[3] - 0.01, x + finger[2], y + bar[0] + 0.01)
        centre = x + (finger[0] + finger[2]) / 2
        top.box(CONT, centre - 0.08, y + bar[0] + 0.1, centre + 0.08, y + bar[0] + 0.26)
    top.box(METAL[1], x + gx0, y + bar[0], x + gx1, y + bar[1])

    # source strips down to a bar, drain strips to a Metal2 strap
    sources, drains = strips[0::2], strips[1::2]
    if name in SOURCE_INSIDE:
        sources, drains = drains, sources
    if dummies:
        drains = strips[2:-2:2]
        sources = [strip for strip in strips if strip not in drains]
    sy = -0.58
    for strip in sources:
        top.box(METAL[1], x + strip[0], y + sy, x + strip[2], y)
    top.box(METAL[1], x + sources[0][0], y + sy, x + sources[-1][2], y + sy + 0.28)
    dy = height / 2

    straps = [("g", y + (bar[0] + bar[1]) / 2), ("d", y + dy), ("s", y + sy + 0.14)]
    columns = share_columns(nets, [t for t, _ in straps], x + active[0] + 0.1)
    for (terminal, ystrap), column in zip(straps, columns):
        if terminal == "g":
            vias = [x + (f[0] + f[2]) / 2 for f in fingers]
        elif terminal == "d":
            vias = [x + (s[0] + s[2]) / 2 for s in drains]
        else:
            vias = [x + (s[0] + s[2]) / 2 for s in sources]
        for xv in vias:
            top.via(1, xv, ystrap, lower="v" if terminal == "d" else "h", upper="h")
        x0 = min(vias + [column]) - 0.4
        x1 = max(vias + [column]) + 0.4
        top.box(METAL[2], x0, ystrap - WIRE, x1, ystrap + WIRE)
        device.terminals.append(Terminal(nets[terminal], ystrap, x0, x1, column, terminal))
    return device


def draw_npn(top, kit, name, nets, x, y):
    """Kit npn13G2 with Metal2 straps on collector and base, emitter on its own Metal2."""
    cell = kit.fixed("npn13G2")
    top.cell.add(gdstk.Reference(cell, (x, y)))
    device = Device(name, x, y)
    device.width, device.height = 6.7, 7.11
    # Both straps run past the kit cell's own Metal2 on either side, so every unit has the same
    # straps and its risers get the wide pitch. The emitter riser stays on the emitter's Metal2.
    columns = {"c": x - COLUMN, "e": x, "b": x + COLUMN}
    if nets["b"] == nets["c"]:
        columns["b"] = columns["c"]
    reach = COLUMN + 0.4
    for terminal, ystrap in (("c", 1.13), ("b", -1.14)):
        for xv in (x - 0.6, x + 0.6):
            top.via(1, xv, y + ystrap, lower="h", upper="h")
        top.box(METAL[2], x - reach, y + ystrap - WIRE, x + reach, y + ystrap + WIRE)
        device.terminals.append(Terminal(nets[terminal], y + ystrap, x - reach, x + reach, columns[terminal]))
    device.terminals.append(Terminal(nets["e"], y, x - 0.9, x + 0.9, columns["e"]))
    return device


def draw_tap(top, kit, kind, net, x, y, length, columns, height=1.0):
    """ntap1 or ptap1 strip with risers at the given columns.

    The ntap1 draws nBuLay 0.24 um around itself, so it needs 0.52 um of height for NBL.a.
    """
    cell = kit.pcell(kind, w=f"{length:g}u", l=f"{height:g}u")
    top.cell.add(gdstk.Reference(cell, (x, y)))
    device = Device(kind, x, y)
    device.width, device.height = length, height
    for column in columns:
        top.via(1, column, y + height / 2, lower="h", upper="h")
        device.terminals.append(Terminal(net, y + height / 2, column - 0.375, column + 0.375, column))
    return device


# riser from a strap to the channel track of its net

def riser(top, terminal, track_y, upper):
    """Upper row: stack to Metal5 and drop to the Metal4 track. Lower row: Metal3 up to it."""
    x = terminal.column
    top.via(2, x, terminal.y, lower="h", upper="v")
    if upper:
        top.via(3, x, terminal.y, lower="v", upper="v")
        top.via(4, x, terminal.y, lower="v", upper="v")
        top.box(METAL[5], x - WIRE, track_y, x + WIRE, terminal.y)
        top.via(4, x, track_y, lower="h", upper="v")
    else:
        top.box(METAL[3], x - WIRE, terminal.y, x + WIRE, track_y)
        top.via(3, x, track_y, lower="v", upper="h")


# placement and wiring

PORTS = ["y", "x", "z", "io", "vcn", "vcp", "vdda", "vss"]
PROBED = ["base", "collector"]

# upper row: the loop pair interleaved M2a, M4a M4b, M2b in wells of their own, then the vdda well
LOOP_PAIR = [
    [("M2a", {"g": "gate", "d": "gate", "s": "y"})],
    [("M4a", {"g": "gate", "d": "nmirror", "s": "x"}), ("M4b", {"g": "gate", "d": "nmirror", "s": "x"})],
    [("M2b", {"g": "gate", "d": "gate", "s": "y"})],
]
UPPER = [
    ("Mstack", {"g": "io", "d": "ncascode", "s": "vdda"}),
    ("Mtop", {"g": "pmirror", "d": "pmirror", "s": "vdda"}),
    ("Mtopout", {"g": "pmirror", "d": "pout", "s": "vdda"}),
    ("Mtopcas", {"g": "pcascode", "d": "z", "s": "pout"}),
    ("Mrep2", {"g": "pcascode", "d": "pcascode", "s": "replica"}),
    ("Mrep1", {"g": "replica", "d": "replica", "s": "vdda"}),
    ("Mbase", {"g": "io", "d": "base", "s": "vdda"}),
    ("Mio", {"g": "io", "d": "io", "s": "vdda"}),
]

# lower row: the bottom mirror under the loop pair, the npn pair under the top mirror, then the sinks
LOWER_LEFT = [
    ("Mysink", {"g": "sink", "d": "gate", "s": "vss"}),
    ("Mbot", {"g": "nmirror", "d": "nmirror", "s": "vss"}),
    ("Mbotout", {"g": "nmirror", "d": "nout", "s": "vss"}),
    ("Mbotcas", {"g": "ncascode", "d": "z", "s": "nout"}),
    ("Mncb", {"g": "ncascode", "d": "ncascode", "s": "sink"}),
]
# The npn pair is in common centroid, Q1 outside and Q3 inside (A B B A), with Mcas on the axis between
# the Q3 units and right under Mtop, because pmirror is the slowest node of the loop. A dummy unit at
# each end gives every unit another npn13G2 at one pitch on its outer side.
NPN_PAIR = [
    ("Qdummy1", {"c": "vss", "b": "vss", "e": "vss"}),
    ("Q1a", {"c": "base", "b": "base", "e": "y"}),
    ("Q3a", {"c": "collector", "b": "base", "e": "x"}),
    ("Mcas", {"g": "vcn", "d": "pmirror", "s": "collector"}),
    ("Q3b", {"c": "collector", "b": "base", "e": "x"}),
    ("Q1b", {"c": "base", "b": "base", "e": "y"}),
    ("Qdummy2", {"c": "vss", "b": "vss", "e": "vss"}),
]
LOWER_RIGHT = [
    ("Mrepsink", {"g": "sink", "d": "pcascode", "s": "vss"}),
    ("Msink", {"g": "sink", "d": "sink", "s": "vss"}),
]

# drain of the first to source of the second, wired beside them instead of through the channel
JOGS = [("Mtopout", "Mtopcas"), ("Mbotout", "Mbotcas")]
# cascodes with their source between the fingers, on the node shared with the mirror below them
SOURCE_INSIDE = ["Mtopcas", "Mbotcas"]
# gates on one strap, so only the first has a riser
SHARED_GATES = [("Mtop", "Mtopout")]

NPN_PITCH = 7.5
CASCODE_GAP = 6.3     # npn centre to the axis on either side of Mcas
JOG_GAP = 1.5         # extra room between the devices of a jog

# wells
EDGE = 0.9            # well to cell boundary, half the 1.8 um of NW.b1 to a neighbour's well
WELL_SPACE = 1.8      # NW.b1, wells on different nets
ENCLOSURE = 0.62      # NW.c1 and NW.e1 under thick oxide
STRIPE_GAP = 0.6      # between the two M4 halves in one well
TAP_DROP = 0.75       # loop-well ntap top below the active, clear of pSD
TAP_HEIGHT = 0.6


def label(top, text, x, y):
    top.cell.add(gdstk.Label(text, (x, y), layer=TEXT_LAYER[0], texttype=TEXT_LAYER[1]))


def draw_loop_well(top, kit, sizes, group, x, y):
    """One loop-pair well: its stripes side by side, an ntap under them tied to the source bars."""
    stripes = []
    for name, nets in group:
        device = draw_mos(top, kit, name, sizes[name], nets, x, y, dummies=True)
        stripes.append(device)
        x += device.width + STRIPE_GAP
    first = stripes[0]
    left, right = first.x, stripes[-1].x + stripes[-1].width
    height = first.height

    # later stripes join the first one's straps and risers
    for other in stripes[1:]:
        for mine, theirs in zip(first.terminals, other.terminals):
            top.box(METAL[2], mine.x0, mine.y - WIRE, theirs.x1, mine.y + WIRE)
        other.terminals = []

    net = group[0][1]["s"]
    top.box(PSD, left - 0.18, y - 0.4, right + 0.18, y + height + 0.9)
    tap_y = y - TAP_DROP - TAP_HEIGHT
    tie = draw_tap(top, kit, "ntap1", net, left, tap_y, right - left, [], height=TAP_HEIGHT)
    for stripe in stripes:
        top.box(METAL[1], stripe.x + 0.07, tap_y + TAP_HEIGHT - 0.2, stripe.x + stripe.width - 0.07, y - 0.57)
    well = (left - ENCLOSURE, tap_y - ENCLOSURE, right + ENCLOSURE, y + height + ENCLOSURE)
    top.box(NWELL, *well)
    label(top, "well=" + net, (well[0] + well[2]) / 2, (well[1] + well[3]) / 2)
    return stripes + [tie], well


def draw_jog(top, first, second):
    """Drain strap of the first device to the source strap of the second, through Metal3 between them."""
    drain = next(t for t in first.terminals if t.role == "d")
    source = next(t for t in second.terminals if t.role == "s")
    x = max(t.x1 for t in first.terminals) + 0.7
    top.box(METAL[2], drain.x1 - 0.1, drain.y - WIRE, x, drain.y + WIRE)
    top.via(2, x, drain.y, lower="h", upper="v")
    top.box(METAL[3], x - WIRE, min(drain.y, source.y), x + WIRE, max(drain.y, source.y))
    top.via(2, x, source.y, lower="h", upper="v")
    top.box(METAL[2], x, source.y - WIRE, source.x0 + 0.1, source.y + WIRE)
    first.terminals.remove(drain)
    second.terminals.remove(source)


def share_gate(top, first, second):
    gate = next(t for t in first.terminals if t.role == "g")
    other = next(t for t in second.terminals if t.role == "g")
    top.box(METAL[2], gate.x0, gate.y - WIRE, other.x1, gate.y + WIRE)
    second.terminals.remove(other)


def place_row(top, kit, sizes, entries, x, y, gaps):
    devices = []
    for name, nets in entries:
        device = draw_mos(top, kit, name, sizes[name], nets, x, y)
        devices.append(device)
        x = device.next_x() + (JOG_GAP if name in gaps else 0.0)
    return devices, x - GAP


def mcas_offset(kit, size):
    """Mcas's left edge from its gate centre."""
    cell = kit.pcell("nmosHV", w=size["w"], l=size["l"], ng=size.get("ng", "1"))
    active = max(shapes_of(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return (active[0] + active[2]) / 2


def place(top, kit, sizes, upper_y):
    """Every device, well, tap and implant, with the upper row at upper_y. Returns what routing needs."""
    jog_firsts = [a for a, _ in JOGS]
    devices = []

    # lower row, bottom of active at y = 0, the npn axis under Mtop's riser where there is room
    lower, left_end = place_row(top, kit, sizes, LOWER_LEFT, 3.0, 0.0, jog_firsts)
    units = [name for name, _ in NPN_PAIR if name.startswith("Q")]
    inner = units.index("Q3a")
    axis_min = left_end + 5.0 + NPN_PITCH * inner + CASCODE_GAP

    # upper row: loop pair at the left edge
    x = EDGE + ENCLOSURE
    wells = []
    for group in LOOP_PAIR:
        placed, well = draw_loop_well(top, kit, sizes, group, x, upper_y)
        devices.extend(placed)
        wells.append(well)
        x = well[2] + WELL_SPACE + ENCLOSURE
    well_start_min = wells[-1][2] + WELL_SPACE + 2.4

    # Mtop's pmirror riser, at its left edge, and Mcas's, one pitch in, share one column
    offset = mcas_offset(kit, sizes["Mcas"])
    ahead = UPPER.index(next(entry for entry in UPPER if entry[0] == "Mtop"))
    before, _ = place_row(Drawing(gdstk.Cell("trial_row")), kit, sizes, UPPER[:ahead], 0.0, upper_y, [])
    lead = before[-1].next_x() if before else 0.0
    axis = round(max(axis_min, well_start_min + lead + offset - COLUMN), 2)
    well_start = axis - offset + COLUMN - lead

    # npn pair and Mcas
    centre = []
    for name, nets in NPN_PAIR:
        if name.startswith("Q"):
            index = units.index(name)
            side = -1 if index <= inner else 1
            steps = inner - index if side < 0 else index - inner - 1
            lower.append(draw_npn(top, kit, name, nets, axis + side * (CASCODE_GAP + NPN_PITCH * steps), 2.5))
        else:
            device = draw_mos(top, kit, name, sizes[name], nets, axis - offset, 0.0)
            lower.append(device)
            centre.append((device.x - 0.8, device.x + device.width + 0.8))
    right_start = axis + CASCODE_GAP + NPN_PITCH * (len(units) - inner - 2) + 5.0
    placed, right_end = place_row(top, kit, sizes, LOWER_RIGHT, right_start, 0.0, jog_firsts)
    lower.extend(placed)
    width = right_end + 3.0

    # thick oxide over each NMOS group, kept off the npn pair
    lower_top = max(d.height for d in lower if d.name.startswith("M")) + 0.9
    top.box(THICKOX, 2.2, -1.2, left_end + 0.8, lower_top)
    top.box(THICKOX, right_start - 0.8, -1.2, right_end + 0.8, lower_top)
    for x0, x1 in centre:
        top.box(THICKOX, x0, -1.2, x1, lower_top)
    devices.extend(lower)

    # vdda well, its ntap along the top
    upper_top = 0.9 + max(float(sizes[n]["w"].rstrip("u")) / int(sizes[n].get("ng", "1")) for n, _ in UPPER)
    ntap_y = upper_y + upper_top + 0.5
    placed, well_end = place_row(top, kit, sizes, UPPER, well_start, upper_y, jog_firsts)
    devices.extend(placed)
    top.box(PSD, well_start - 0.3, upper_y - 0.8, well_end + 0.3, upper_y + upper_top)
    devices.append(draw_tap(top, kit, "ntap1", "vdda", well_start - 1.6, ntap_y,
                            well_end - well_start + 3.2, [well_start - 1.1, well_end + 1.1]))
    well = (well_start - 2.4, upper_y - 1.6, well_end + 2.4, ntap_y + 1.0 + ENCLOSURE)
    top.box(NWELL, *well)
    label(top, "well=vdda", (well[0] + well[2]) / 2, (well[1] + well[3]) / 2)
    wells.append(well)

    # local wiring
    named = {d.name: d for d in devices}
    for first, second in JOGS:
        draw_jog(top, named[first], named[second])
    for first, second in SHARED_GATES:
        share_gate(top, named[first], named[second])

    width = round(max(width, well[2] + EDGE), 2)
    height_top = max(w[3] for w in wells) + EDGE
    top.box(THICKOX, 0.0, min(w[1] for w in wells), width, max(w[3] for w in wells))

    # substrate tie under the lower row
    tie_y = -3.2
    devices.insert(0, draw_tap(top, kit, "ptap1", "vss", 0.5, tie_y, width - 1.0, [1.0, width - 1.0]))

    # device names for the picture
    for device in devices:
        if device.name[0] in "MQ":
            npn = device.name.startswith("Q")
            label(top, device.name, device.x if npn else device.x + device.width / 2,
                  device.y + (0.0 if npn else device.height / 2))
    lower_height = max(lower_top, 2.5 + 3.78)
    return devices, width, height_top, tie_y - 0.5, lower_height


def assign_tracks(devices, upper_y, width):
    """Track of every net: quiet nets of one row above or below the cell, the rest in the channel,
    ordered by their share of terminals on the upper row so that the risers stay short."""
    side, reach = {}, {}
    for device in devices:
        for terminal in device.terminals:
            side.setdefault(terminal.net, []).append(1.0 if device.y >= upper_y - 1e-6 else 0.0)
            span = reach.setdefault(terminal.net, [terminal.column, terminal.column])
            span[0] = min(span[0], terminal.column)
            span[1] = max(span[1], terminal.column)
    nets = sorted(set(side) | set(PORTS))
    share = {net: sum(side[net]) / len(side[net]) if net in side else 0.5 for net in nets}
    for net in nets:
        reach.setdefault(net, [width / 2 - 1.0, width / 2 + 1.0])
    above = [net for net in ABOVE if share[net] == 1.0]
    below = [net for net in BELOW if share[net] in (0.0, 0.5)]
    channel = sorted((net for net in nets if net not in above + below), key=lambda net: (share[net], net))
    return channel, above, below, reach


def build(schematic, out, workdir):
    sizes = read_sizes(schematic)
    library = gdstk.Library("aurtune", unit=1e-6, precision=1e-9)
    kit = Kit(library, workdir)

    # a trial placement gives the tracks, and their count sets the channel
    trial, width, _, _, lower_height = place(Drawing(gdstk.Cell("trial")), kit, sizes, 100.0)
    count = len(assign_tracks(trial, 100.0, width)[0])
    channel_y = lower_height + CHANNEL_MARGIN
    upper_y = channel_y + TRACK * count + CHANNEL_MARGIN + TAP_DROP + TAP_HEIGHT + ENCLOSURE - 1.6

    top = Drawing(library.new_cell("cccii"))
    devices, width, height_top, bottom, _ = place(top, kit, sizes, upper_y)
    channel, above, below, reach = assign_tracks(devices, upper_y, width)
    track = {net: channel_y + TRACK * k for k, net in enumerate(channel)}
    track.update({net: height_top - EDGE + OUTSIDE_MARGIN + TRACK * k for k, net in enumerate(above)})
    track.update({net: bottom + 0.5 - OUTSIDE_MARGIN - TRACK * k for k, net in enumerate(below)})
    height_top = max(height_top, max(track.values()) + OUTSIDE_MARGIN)
    bottom = min(bottom, min(track.values()) - OUTSIDE_MARGIN)

    # risers and tracks
    for device in devices:
        for terminal in device.terminals:
            riser(top, terminal, track[terminal.net], device.y >= upper_y - 1e-6)
    for net, y in track.items():
        x0, x1 = reach[net]
        x0, x1 = x0 - 0.4, max(x1 + 0.4, x0 + 1.2)
        top.box(METAL[4], x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PORTS:
            top.box(PIN[4], x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            top.cell.add(gdstk.Label(net, (x0 + 0.2, y), layer=PIN[4][0], texttype=PIN[4][1]))
        elif net in PROBED:
            top.cell.add(gdstk.Label(net, (x0 + 0.2, y), layer=TEXT[4][0], texttype=TEXT[4][1]))

    top.box(BOUNDARY, 0.0, bottom, width, height_top)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    area = width * (height_top - bottom)
    print(f"cccii: {width:.2f} x {height_top - bottom:.2f} um, {area:.0f} um2 -> {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=os.path.join(ROOT, "cells", "cccii.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "cccii.gds"))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as workdir:
        build(args.schematic, args.out, workdir)


if __name__ == "__main__":
    main()
