#!/usr/bin/env python3
"""Write two abutted copies of a cell in every arrangement the top level may use, for a DRC run."""

import argparse
import os
import sys

import gdstk

BOUNDARY = (189, 0)
WELL_TEXT = (63, 0)
SPACING = 50.0


def arrangements(width, height):
    """Second copy's origin and flip for each pair: side by side, mirrored in x and y, stacked."""
    return [
        ("side", (width, 0.0), 0, False),
        ("mirrored_side", (2 * width, 0.0), 180, True),
        ("stacked", (0.0, height), 0, False),
        ("mirrored_stack", (0.0, 2 * height), 0, True),
    ]


def instance(library, cell, tag):
    """A copy whose well labels name it, so that its wells are nets of their own beside the other copy."""
    copy = cell.copy(f"{cell.name}_{tag}")
    for text in copy.labels:
        if (text.layer, text.texttype) == WELL_TEXT and text.text.startswith("well="):
            text.text = f"{text.text}@{tag}"
    library.add(copy)
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="cccii")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"pair: {args.gds}: no such file", file=sys.stderr)
        return 1
    library = gdstk.read_gds(args.gds)
    cells = [c for c in library.cells if c.name == args.cell]
    if not cells:
        print(f"pair: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    cell = cells[0]
    copies = [instance(library, cell, tag) for tag in "ab"]
    library.remove(cell)
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(boxes) != 1:
        print(f"pair: {args.cell} has {len(boxes)} boundary shapes, not one", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = boxes[0]
    width, height = x1 - x0, y1 - y0

    # each pair on its own, far from the others
    top = library.new_cell(args.cell + "_pair")
    offset = 0.0
    for name, (dx, dy), rotation, flip in arrangements(width, height):
        origin = (offset - x0, -y0)
        top.add(gdstk.Reference(copies[0], origin))
        if name == "mirrored_side":
            # mirrored about a vertical line: x_reflection then a half turn
            second = gdstk.Reference(copies[1], (origin[0] + dx + 2 * x0, origin[1]),
                                     rotation=3.141592653589793, x_reflection=True)
        elif name == "mirrored_stack":
            second = gdstk.Reference(copies[1], (origin[0], origin[1] + dy + 2 * y0), x_reflection=True)
        else:
            second = gdstk.Reference(copies[1], (origin[0] + dx, origin[1] + dy))
        top.add(second)
        top.add(gdstk.Label(name, (offset, -5.0), layer=63, texttype=0))
        offset += 2 * width + SPACING

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)
    print(f"pair: four pairs of {args.cell} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
