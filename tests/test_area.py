import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import area

CASES = Path(__file__).resolve().parent / "cases"


def cells():
    return area.read_subcircuits([CASES / "area_cells.spice"])


def test_device_footprints():
    capacitors, devices, children = area.cell_sums("unit", cells())
    # two 1 um fingers of 1 um plus contacts, and a 0.5 by 10 um body with its heads
    assert capacitors == 0
    assert devices == pytest.approx(2 * 1.3 * 2.0 + 1.3 * 12.0)
    assert children == {}


def test_continuation_and_children():
    capacitors, devices, children = area.cell_sums("top", cells())
    assert capacitors == pytest.approx(2 * 11.2 * 11.2)
    assert children == {"unit": 2, "leaf": 1}


def test_drawn_factor_applies_to_the_others():
    # leaf drawn at 200 um2: its devices are one npn and two 1.3 x 1.5 fingers
    leaf_devices = area.NPN_UM2 + 2 * 1.3 * 1.5
    rows, factor = area.estimate(cells(), "top", "leaf", 200.0)
    assert factor == pytest.approx(200.0 / leaf_devices)
    table = {name: (count, each, how) for name, count, each, _, how in rows}
    assert table["leaf"] == (1, 200.0, "drawn")
    assert table["unit"][0] == 2
    assert table["unit"][1] == pytest.approx(factor * (2 * 1.3 * 2.0 + 1.3 * 12.0))
    assert table["top"][1] == pytest.approx(2 * 11.2 * 11.2)


def test_missing_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.cell_sums("nothere", cells())


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(".subckt odd a vss\nXQ a vss vss nokit_device w=1u l=1u\n.ends odd\n")
    with pytest.raises(area.AreaError):
        area.cell_sums("odd", area.read_subcircuits([netlist]))


def test_garbled_size_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt bad a vss\nXM a a vss vss sg13_hv_nmos w=two l=1u\n.ends bad\n")
    with pytest.raises(area.AreaError):
        area.cell_sums("bad", area.read_subcircuits([netlist]))


def test_gds_area(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (30, 10)), gdstk.rectangle((-5, 2), (1, 4)))
    library.write_gds(str(tmp_path / "block.gds"))
    assert area.gds_area(tmp_path / "block.gds", "block") == pytest.approx(35 * 10)
    with pytest.raises(area.AreaError):
        area.gds_area(tmp_path / "block.gds", "other")
