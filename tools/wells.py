#!/usr/bin/env python3
"""Add the NWell-to-substrate junction of every well in a GDS to an extracted netlist."""

import argparse
import math
import os
import re
import sys

import gdstk

NWELL = (31, 0)
TEXT = (63, 0)
LABEL = "well="

# the kit's nearest model of a well junction, the outer junction of its isolation box
MODEL_SUBCKT = "ddnwpsub"
AREA_MODEL = "doutcaparea_mod"
CORNER_MODEL = "doutcapcorner_mod"


class InputError(Exception):
    pass


# junction parameters from the kit

def _block(text, start, end):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.I)
    if not match:
        raise InputError(f"no {start.strip()} in the diode library")
    return match.group(1)


def _model_params(block, name):
    match = re.search(r"^\.model\s+" + name + r"\s+d\b(.*?)(?=^[^+*\s])", block + "\n.", re.S | re.I | re.M)
    if not match:
        raise InputError(f"no model {name} in {MODEL_SUBCKT}")
    params = {}
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line.startswith("+"):
            continue
        key, _, value = line[1:].partition("=")
        params[key.strip().lower()] = value.strip().strip("'")
    return params


def _evaluate(expression, xds):
    if not re.fullmatch(r"[0-9eE.+\-*/() a-z_]*", expression):
        raise InputError(f"unexpected expression {expression!r}")
    names = {"xds": xds, "sqrt": math.sqrt, "ln": math.log, "__builtins__": {}}
    try:
        return float(eval(expression, names))
    except Exception as error:
        raise InputError(f"cannot evaluate {expression!r}: {error}")


def junction_model(path, xd=0.0):
    """Area, sidewall and corner terms of the kit's well junction, per um2, per um and per well."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    block = _block(text, r"\.subckt\s+" + MODEL_SUBCKT + r"\b", r"\.ends\s+" + MODEL_SUBCKT)
    area = _model_params(block, AREA_MODEL)
    corner = _model_params(block, CORNER_MODEL)
    match = re.search(r"^doutcapcorner\s.*\bpj\s*=\s*mf\*([0-9.eE+-]+)", block, re.M | re.I)
    if not match:
        raise InputError(f"no corner perimeter in {MODEL_SUBCKT}")
    model = {
        "cj": _evaluate(area["cj"], xd), "mj": _evaluate(area["mj"], xd), "vj": _evaluate(area["vj"], xd),
        "cjsw": _evaluate(area["cjsw"], xd), "mjsw": _evaluate(area["mjsw"], xd),
        "php": _evaluate(area["php"], xd),
        "corner_cjsw": _evaluate(corner["cjsw"], xd), "corner_mjsw": _evaluate(corner["mjsw"], xd),
        "corner_php": _evaluate(corner["php"], xd), "corner_length": float(match.group(1)),
    }
    for key, value in model.items():
        if not value > 0:
            raise InputError(f"{MODEL_SUBCKT}: {key} = {value}")
    return model


def capacitance(model, area, perimeter, corners, bias):
    """Small-signal junction capacitance in F at reverse bias in V, area in um2 and perimeter in um.

    The kit's model has a fixed corner perimeter for its four-cornered box, so each convex corner
    of a well counts a quarter of it.
    """
    if area <= 0 or perimeter <= 0 or corners < 4 or bias < 0:
        raise InputError(f"bad well: area {area}, perimeter {perimeter}, {corners} corners, {bias} V")
    bottom = model["cj"] * area / (1 + bias / model["vj"]) ** model["mj"]
    side = model["cjsw"] * perimeter / (1 + bias / model["php"]) ** model["mjsw"]
    edge = model["corner_cjsw"] * model["corner_length"] * corners / 4
    edge /= (1 + bias / model["corner_php"]) ** model["corner_mjsw"]
    return bottom + side + edge


# wells from the GDS

def convex_corners(points):
    signed = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    count = 0
    for k in range(len(points)):
        (x0, y0), (x1, y1), (x2, y2) = points[k - 1], points[k], points[(k + 1) % len(points)]
        turn = (x1 - x0) * (y2 - y1) - (y1 - y0) * (x2 - x1)
        if turn * signed > 1e-12:
            count += 1
    return count


def read_wells(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise InputError(f"{path}: not a readable GDS ({error})")
    cells = [c for c in library.cells if c.name == cell_name]
    if not cells:
        raise InputError(f"{path}: no cell {cell_name}")
    flat = cells[0].copy(cell_name + "_flat").flatten()

    shapes = [p for p in flat.polygons if (p.layer, p.datatype) == NWELL]
    if not shapes:
        raise InputError(f"{path}: no NWell in {cell_name}")
    merged = gdstk.boolean(shapes, [], "or")
    labels = [lab for lab in flat.labels if (lab.layer, lab.texttype) == TEXT and lab.text.startswith(LABEL)]

    wells = []
    for polygon in merged:
        inside = [lab.text[len(LABEL):] for lab in labels if gdstk.inside([lab.origin], polygon)[0]]
        nets = sorted(set(inside))
        if len(nets) != 1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            raise InputError(f"well at ({x0:g}, {y0:g})-({x1:g}, {y1:g}) has net labels {nets}, not one")
        points = [tuple(p) for p in polygon.points]
        wells.append({"net": nets[0], "area": polygon.area(), "perimeter": polygon.perimeter(),
                      "corners": convex_corners(points), "box": polygon.bounding_box()})
    return sorted(wells, key=lambda w: (w["box"][0][0], w["box"][0][1]))


# the netlist

def add_to_netlist(text, cell_name, substrate, lines):
    match = re.search(r"^\.subckt\s+" + re.escape(cell_name) + r"\s+(.*)$", text, re.M | re.I)
    ends = list(re.finditer(r"^\.ends\b.*$", text, re.M | re.I))
    if not match or not ends:
        raise InputError(f"no subcircuit {cell_name} in the netlist")
    body = text[match.end():ends[-1].start()]
    nets = set(match.group(1).split())
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() in "XCRMQD":
            nets.update(f for f in fields[1:] if "=" not in f)
    needed = {substrate} | {line.split()[1] for line in lines if not line.startswith("*")}
    missing = sorted(needed - nets)
    if missing:
        raise InputError(f"nets {missing} are not in the netlist of {cell_name}")
    end = ends[-1].start()
    return text[:end] + "\n".join(lines) + "\n" + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("netlist", help="Magic's netlist of the cell")
    parser.add_argument("--cell", default="cccii")
    parser.add_argument("--out", required=True)
    parser.add_argument("--substrate", default="vss")
    parser.add_argument("--bias", action="append", default=[], metavar="NET=VOLTS",
                        help="lowest reverse bias of the wells on NET")
    parser.add_argument("--models", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                                          "libs.tech", "ngspice", "models", "diodes.lib"))
    args = parser.parse_args(argv)

    try:
        bias = {}
        for item in args.bias:
            net, _, volts = item.partition("=")
            try:
                bias[net] = float(volts)
            except ValueError:
                raise InputError(f"bad bias {item!r}")
        model = junction_model(args.models)
        wells = read_wells(args.gds, args.cell)
        if not os.path.isfile(args.netlist):
            raise InputError(f"{args.netlist}: no such file")
        with open(args.netlist) as handle:
            text = handle.read()

        lines = [f"* NWell to {args.substrate}, added by tools/wells.py from the kit's {MODEL_SUBCKT} junction"]
        for index, well in enumerate(wells):
            if well["net"] not in bias:
                raise InputError(f"no bias for the wells on {well['net']}")
            value = capacitance(model, well["area"], well["perimeter"], well["corners"], bias[well["net"]])
            well["farad"] = value
            lines.append(f"Cwell{index} {well['net']} {args.substrate} {value:.5g}")
        text = add_to_netlist(text, args.cell, args.substrate, lines)
    except InputError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{'net':6} {'area um2':>9} {'perim um':>9} {'corners':>7} {'bias V':>7} {'fF':>7}")
    for well in wells:
        print(f"{well['net']:6} {well['area']:9.2f} {well['perimeter']:9.2f} {well['corners']:7d} "
              f"{bias[well['net']]:7.2f} {well['farad'] * 1e15:7.2f}")
    total = {}
    for well in wells:
        total[well["net"]] = total.get(well["net"], 0.0) + well["farad"]
    print("total " + ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in sorted(total.items())))
    print(f"-> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
