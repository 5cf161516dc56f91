#!/usr/bin/env python3
"""Measure the latch-up tie distance and the wide-metal spacing of an IHP SG13G2 GDS."""

import argparse
import os
import sys

import gdstk
import numpy

# GDS numbers from libs.tech/klayout/tech/sg13g2.lyp in the kit
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a layout without these has nothing the rules can be judged on
REQUIRED = ["Activ", "Metal1"]

TIE_REACH = 20.0

# NW.b1: wells on different nets, named by a "well=NET" text on the kit's TEXT layer inside each
WELL_TEXT = (63, 0)
WELL_SPACE = 1.8

# rule: layer, width above, parallel run above, least space
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

EPS = 1e-4


class InputError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise InputError(f"{path}: not a readable GDS ({error})")
    if cell_name:
        cells = [c for c in library.cells if c.name == cell_name]
        if not cells:
            raise InputError(f"{path}: no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = ", ".join(c.name for c in cells) or "none"
            raise InputError(f"{path}: expected one top cell, found {names}; name one with --cell")
    top = cells[0]
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        polygons = top.get_polygons(depth=None, layer=layer, datatype=datatype)
        shapes[name] = gdstk.boolean(polygons, [], "or") if polygons else []
    missing = [name for name in REQUIRED if not shapes[name]]
    if missing:
        raise InputError(f"{path}: layer {', '.join(missing)} is empty or absent in {top.name}")
    shapes["well names"] = [(label.text[5:], tuple(label.origin)) for label in top.get_labels(depth=None)
                            if (label.layer, label.texttype) == WELL_TEXT and label.text.startswith("well=")]
    return top.name, shapes


# LU.b: N+ outside NWell within reach of a contacted substrate tie

def latchup(shapes):
    active, psd, nwell, cont = (shapes[k] for k in ("Activ", "pSD", "NWell", "Cont"))
    nplus = gdstk.boolean(gdstk.boolean(active, psd, "not"), nwell, "not")
    ties = [tie for tie in gdstk.boolean(gdstk.boolean(active, psd, "and"), nwell, "not")
            if cont and gdstk.boolean([tie], cont, "and")]
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3) if ties else []
    failing = []
    for area in nplus:
        rest = gdstk.boolean([area], reach, "not") if reach else [area]
        if sum(p.area() for p in rest) > 1e-6:
            failing.append(area.bounding_box())
    return failing


# NW.b1: wells of different nets

def well_spacing(shapes):
    """Pairs of wells on different nets closer than NW.b1. Every well must carry exactly one net name."""
    wells = []
    for polygon in shapes["NWell"]:
        names = {name for name, origin in shapes["well names"] if gdstk.inside([origin], polygon)[0]}
        if len(names) != 1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            raise InputError(f"well at ({x0:g}, {y0:g})-({x1:g}, {y1:g}) has net names {sorted(names)}, not one")
        wells.append((names.pop(), polygon))
    grown = [gdstk.offset([polygon], WELL_SPACE / 2 - EPS, join="round", tolerance=1e-3) for _, polygon in wells]
    failing = []
    for i in range(len(wells)):
        for j in range(i + 1, len(wells)):
            if wells[i][0] != wells[j][0] and gdstk.boolean(grown[i], grown[j], "and"):
                failing.append((wells[i][0], wells[j][0], wells[i][1].bounding_box(), wells[j][1].bounding_box()))
    return failing


# wide-metal spacing on facing Manhattan edges, shielded by metal in the gap

def edges_of(polygons):
    """Manhattan edges as rows of (axis, position, start, end, outward sign), plus a count of others."""
    rows, skipped = [], 0
    for polygon in polygons:
        points = polygon.points
        clockwise = _signed_area(points) < 0
        for a, b in zip(points, numpy.roll(points, -1, axis=0)):
            dx, dy = b - a
            if abs(dx) < 1e-9 and abs(dy) < 1e-9:
                continue
            if abs(dy) < 1e-9:
                # horizontal edge; interior lies to the left of a counter-clockwise walk
                outward = -1.0 if dx > 0 else 1.0
                if clockwise:
                    outward = -outward
                rows.append((0, a[1], min(a[0], b[0]), max(a[0], b[0]), outward))
            elif abs(dx) < 1e-9:
                outward = 1.0 if dy > 0 else -1.0
                if clockwise:
                    outward = -outward
                rows.append((1, a[0], min(a[1], b[1]), max(a[1], b[1]), outward))
            else:
                skipped += 1
    return numpy.array(rows, dtype=float).reshape(-1, 5), skipped


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * numpy.sum(x * numpy.roll(y, -1) - numpy.roll(x, -1) * y)


def _box(axis, low, high, start, end):
    """Rectangle between two edge lines (low, high) over [start, end] along the edges."""
    if axis == 0:
        return gdstk.rectangle((start, low), (end, high))
    return gdstk.rectangle((low, start), (high, end))


def spacing(shapes, layer, width, run, space):
    metal = shapes[layer]
    if not metal:
        return [], 0
    half = width / 2 + EPS
    wide = gdstk.offset(gdstk.offset(metal, -half), half)
    wide = gdstk.boolean(wide, metal, "and") if wide else []
    if not wide:
        return [], 0
    wide_edges, skipped = edges_of(wide)
    metal_edges, skipped_metal = edges_of(metal)
    found = set()
    for axis, position, start, end, outward in wide_edges:
        facing = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == -outward)]
        distance = (facing[:, 1] - position) * outward
        low = numpy.maximum(facing[:, 2], start)
        high = numpy.minimum(facing[:, 3], end)
        near = (distance > 1e-6) & (distance < space - 1e-6) & (high - low > run + 1e-6)
        for other, gap, a, b in zip(facing[near], distance[near], low[near], high[near]):
            lines = sorted((position, other[1]))
            free = _unshielded(metal, axis, lines, a, b)
            if free > run + 1e-6:
                key = (axis,) + tuple(sorted([(position, start, end), (other[1], other[2], other[3])]))
                found.add((key, round(gap, 4), round(free, 4)))
    return sorted(found), skipped + skipped_metal


def _unshielded(metal, axis, lines, start, end):
    """Longest stretch of the gap between two facing edges with no metal in it."""
    gap = _box(axis, lines[0], lines[1], start, end)
    blocking = gdstk.boolean([gap], metal, "and")
    covered = []
    for polygon in blocking:
        if polygon.area() < 1e-9:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        covered.append((x0, x1) if axis == 0 else (y0, y1))
    longest, cursor = 0.0, start
    for low, high in sorted(covered):
        longest = max(longest, low - cursor)
        cursor = max(cursor, high)
    return max(longest, end - cursor)


def check(path, cell_name=None, wells=False):
    top, shapes = load(path, cell_name)
    results = {"LU.b": latchup(shapes)}
    if wells:
        results["NW.b1"] = well_spacing(shapes)
    notes = []
    for rule, layer, width, run, space in SPACING:
        hits, skipped = spacing(shapes, layer, width, run, space)
        results[rule] = hits
        if skipped:
            notes.append(f"{rule}: {skipped} edges that are not Manhattan were not checked")
    return top, results, notes, shapes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check; default the only top cell")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every violation")
    parser.add_argument("--wells", action="store_true", help="also NW.b1, from the net name in every well")
    args = parser.parse_args(argv)
    try:
        top, results, notes, shapes = check(args.gds, args.cell, args.wells)
    except InputError as error:
        print(f"kitrules: error: {error}", file=sys.stderr)
        return 2

    print(f"kitrules: {args.gds}, cell {top}")
    for rule, hits in results.items():
        layer = {"LU.b": "Activ", "NW.b1": "NWell"}.get(rule) or next(s[1] for s in SPACING if s[0] == rule)
        state = "" if shapes[layer] else f" (no {layer})"
        print(f"  {rule:7s} {len(hits)}{state}")
        if args.verbose:
            for hit in hits:
                print(f"      {hit}")
    for note in notes:
        print(f"  note: {note}")
    total = sum(len(hits) for hits in results.values())
    print(f"kitrules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
