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
