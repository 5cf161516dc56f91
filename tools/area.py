#!/usr/bin/env python3
"""Area of aurtune: the drawn cccii from its GDS, every other block estimated from its schematic devices."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.I)
# npn13G2 with one emitter, its collector, base and deep-trench ring, as the kit's cell draws it
NPN_UM2 = 5.4 * 7.6
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh", "rppd", "rsil")


class AreaError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read_subcircuits(paths):
    """Each .subckt's element lines, with continuation lines joined and comments dropped."""
    cells = {}
    for path in paths:
        current = None
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split(";")[0].split("$ ")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].upper() in "XCR":
                current.append(words)
    return cells


def device_um2(words, cells):
    """Footprint of one kit device in um2, or None for an instance of a project subcircuit."""
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    names = [word for word in words[1:] if "=" not in word]
    kind = names[-1] if names else ""
    if kind in cells:
        return None
    count = number(params.get("m", "1"))
    if kind in MOS:
        width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        fingers = number(params.get("ng", "1"))
        # each finger with its source and drain contacts, 0.5 um each side
        return count * fingers * (width / fingers + 0.3) * (length + 1.0)
    if kind == "cap_cmim":
        return count * (number(params["w"]) * 1e6 + 1.2) * (number(params["l"]) * 1e6 + 1.2)
    if kind in RESISTORS:
        return count * (number(params["w"]) * 1e6 + 0.8) * (number(params["l"]) * 1e6 + 2.0)
    if kind.startswith("npn13G2"):
        return count * NPN_UM2 * number(params.get("nx", "1"))
    if words[0][0].upper() == "C" and len(words) >= 4:
        return 0.0
    raise AreaError(f"no footprint for {' '.join(words[:1] + [kind])}")


def cell_sums(name, cells):
    """(MIM capacitor area, other device area, {child: count}) of one subcircuit, its children not expanded."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    capacitors = devices = 0.0
    children = {}
    for words in cells[name]:
        area = device_um2(words, cells)
        if area is None:
            child = [word for word in words[1:] if "=" not in word][-1]
            children[child] = children.get(child, 0) + 1
        elif "cap_cmim" in words:
            capacitors += area
        else:
            devices += area
    return capacitors, devices, children


def gds_area(path, cell):
    import gdstk

    library = gdstk.read_gds(str(path))
    for top in library.top_level():
        if top.name == cell:
            (x0, y0), (x1, y1) = top.bounding_box()
            return (x1 - x0) * (y1 - y0)
    raise AreaError(f"no top cell {cell} in {path}")


def estimate(cells, top, drawn, drawn_um2):
    """Rows of (block, count, um2 each, device um2 each, how) under top, the drawn block at its GDS area."""
    capacitors, devices, _ = cell_sums(drawn, cells)
    factor = (drawn_um2 - capacitors) / devices
    counts = {}

    def walk(name, times):
        for child, count in cell_sums(name, cells)[2].items():
            counts[child] = counts.get(child, 0) + count * times
            if child != drawn:
                walk(child, count * times)

    counts[top] = 1
    walk(top, 1)
    rows = []
    for name, count in counts.items():
        if name == drawn:
            rows.append((name, count, drawn_um2, drawn_um2, "drawn"))
            continue
        capacitors, devices, _ = cell_sums(name, cells)
        if capacitors + devices > 0:
            rows.append((name, count, capacitors + factor * devices, capacitors + devices, "estimated"))
    return rows, factor


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "cccii.gds"))
    parser.add_argument("--top", default="core")
    parser.add_argument("--drawn", default="cccii")
    args = parser.parse_args()
    try:
        cells = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
        rows, factor = estimate(cells, args.top, args.drawn, gds_area(args.gds, args.drawn))
    except (AreaError, OSError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"fill factor of the drawn {args.drawn} over its device footprints: {factor:.2f}")
    print(f"{'block':12} {'count':>5} {'um2 each':>10} {'um2':>10} {'devices':>10}  source")
    for name, count, each, bare, how in rows:
        print(f"{name:12} {count:5d} {each:10.0f} {count * each:10.0f} {count * bare:10.0f}  {how}")
    drawn_total = sum(row[1] * row[2] for row in rows if row[4] == "drawn")
    estimated = sum(row[1] * row[2] for row in rows if row[4] == "estimated")
    bare = sum(row[1] * row[3] for row in rows if row[4] == "estimated")
    print(f"drawn_um2 = {drawn_total:.0f}")
    print(f"estimated_um2 = {estimated:.0f}")
    print(f"estimated_devices_only_um2 = {bare:.0f}")
    print(f"total_um2 = {drawn_total + estimated:.0f}")


if __name__ == "__main__":
    main()
