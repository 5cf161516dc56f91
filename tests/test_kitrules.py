import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import kitrules

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "kitrules.py"

# contacted substrate tie with its Metal1, far from every case
BASE = [["Activ", -100, -100, -99, -99], ["pSD", -100.2, -100.2, -98.8, -98.8],
        ["Cont", -99.58, -99.58, -99.42, -99.42], ["Metal1", -100, -100, -99, -99]]


def load_cases():
    cases = []
    for path in sorted(CASES.glob("kitrules_*.json")):
        for case in json.loads(path.read_text())["cases"]:
            cases.append(pytest.param(case, id=f"{path.stem[9:]}-{case['name']}"))
    return cases


def draw(shapes):
    cell = gdstk.Cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = kitrules.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return cell


def write_case(case, folder):
    path = folder / "case.gds"
    kind = case.get("input", "shapes")
    if kind == "missing":
        return folder / "absent.gds"
    if kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
        return path
    shapes = case.get("shapes", [])
    if not case.get("bare"):
        shapes = BASE + shapes
    library = gdstk.Library()
    library.add(draw(shapes))
    if kind == "two_top_cells":
        other = draw(BASE)
        other.name = "other"
        library.add(other)
    library.write_gds(path)
    return path


def counts_of(text):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^\s+(\S+\.\S+)\s+(\d+)", text, re.M)}


@pytest.mark.parametrize("case", load_cases())
def test_case(case, tmp_path, capsys):
    path = write_case(case, tmp_path)
    status = kitrules.main([str(path)])
    output = capsys.readouterr()
    assert status == case["status"], output.out + output.err
    if status == 2:
        assert "error" in output.err
        return
    counts = counts_of(output.out)
    assert set(counts) == {"LU.b"} | {rule[0] for rule in kitrules.SPACING}
    expected = {rule: case["counts"].get(rule, 0) for rule in counts}
    assert counts == expected


def test_script_exit_codes(tmp_path):
    clean = write_case({"shapes": []}, tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT), str(clean)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "0 violations" in run.stdout
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 2


def test_layers_follow_the_kit():
    # a wrong layer number would leave a rule with nothing to measure
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert table.is_file(), f"kit layer table {table} not found"
    text = table.read_text()
    for name, (layer, datatype) in kitrules.LAYERS.items():
        assert re.search(rf"<name>{name}\.drawing</name>\s*<source>{layer}/{datatype}(@1)?</source>", text), name


# NW.b1, wells named by their text

def write_wells(folder, wells, names):
    cell = draw(BASE)
    for x0, y0, x1, y1 in wells:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=31, datatype=0))
    for text, origin in names:
        cell.add(gdstk.Label(text, origin, layer=kitrules.WELL_TEXT[0], texttype=kitrules.WELL_TEXT[1]))
    library = gdstk.Library()
    library.add(cell)
    path = folder / "wells.gds"
    library.write_gds(path)
    return path


@pytest.mark.parametrize("gap, second, count", [
    (1.75, "well=y", 1),
    (1.8, "well=y", 0),
    (1.2, "well=x", 0),
    (1.2, "well=y@b", 1),
])
def test_well_spacing(gap, second, count, tmp_path, capsys):
    path = write_wells(tmp_path, [(0, 0, 3, 3), (3 + gap, 0, 6 + gap, 3)],
                       [("well=x", (1, 1)), (second, (4 + gap, 1))])
    status = kitrules.main([str(path), "--wells"])
    output = capsys.readouterr()
    assert counts_of(output.out)["NW.b1"] == count
    assert status == (1 if count else 0)


def test_well_spacing_diagonal(tmp_path, capsys):
    # corners 1.2 um apart along each axis are 1.70 um apart
    path = write_wells(tmp_path, [(0, 0, 3, 3), (4.2, 4.2, 7, 7)], [("well=x", (1, 1)), ("well=y", (5, 5))])
    assert kitrules.main([str(path), "--wells"]) == 1
    assert counts_of(capsys.readouterr().out)["NW.b1"] == 1


def test_well_without_name(tmp_path, capsys):
    path = write_wells(tmp_path, [(0, 0, 3, 3), (5, 0, 8, 3)], [("well=x", (1, 1))])
    assert kitrules.main([str(path), "--wells"]) == 2
    assert "not one" in capsys.readouterr().err


def test_wells_not_judged_without_the_option(tmp_path, capsys):
    path = write_wells(tmp_path, [(0, 0, 3, 3), (4, 0, 7, 3)], [])
    assert kitrules.main([str(path)]) == 0
    assert "NW.b1" not in capsys.readouterr().out
