import os

import gdstk
import pytest

import wells

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
MODELS = os.path.join(CASES, "wells_diodes.lib")
KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                          "diodes.lib")

NETLIST = """* test cell
.subckt cell x y vss
M1 x y vss vss nch w=1u l=1u
.ends cell
"""


def write_gds(path, wells_drawn, labels):
    library = gdstk.Library()
    cell = library.new_cell("cell")
    for box in wells_drawn:
        cell.add(gdstk.rectangle(*box, layer=31, datatype=0))
    for text, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=63, texttype=0))
    library.write_gds(path)


def run(tmp_path, wells_drawn, labels, bias=("x=3",), netlist=NETLIST, models=MODELS):
    gds = tmp_path / "cell.gds"
    spice = tmp_path / "cell.spice"
    out = tmp_path / "out.spice"
    write_gds(str(gds), wells_drawn, labels)
    spice.write_text(netlist)
    args = [str(gds), str(spice), "--cell", "cell", "--out", str(out), "--models", models]
    for item in bias:
        args += ["--bias", item]
    return wells.main(args), out


def values(out):
    found = {}
    for line in out.read_text().splitlines():
        if line.startswith("Cwell"):
            name, plus, minus, value = line.split()
            found[name] = (plus, minus, float(value))
    return found


# known answers

def test_round_numbers(tmp_path):
    # 2 x 5 um well at 3 V: every term falls by (1 + 3/1)^0.5 = 2
    # area 10 * 100 aF, perimeter 14 * 400 aF, four corners 4 * 200 aF
    status, out = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))])
    assert status == 0
    assert values(out) == {"Cwell0": ("x", "vss", pytest.approx((1000 + 5600 + 800) * 1e-18 / 2, rel=1e-4))}


def test_l_shaped_well_counts_its_corners(tmp_path):
    # two boxes merged into an L: area 12, perimeter 16, five convex corners
    status, out = run(tmp_path, [((0, 0), (4, 2)), ((0, 0), (2, 4))], [("well=x", (1, 1))])
    assert status == 0
    expected = (100 * 12 + 400 * 16 + 200 * 5) * 1e-18 / 2
    assert values(out)["Cwell0"][2] == pytest.approx(expected, rel=1e-4)


def test_bias_per_net(tmp_path):
    status, out = run(tmp_path, [((0, 0), (2, 5)), ((10, 0), (12, 5))],
                      [("well=x", (1, 1)), ("well=y", (11, 1))], bias=("x=3", "y=0"))
    assert status == 0
    found = values(out)
    assert found["Cwell0"][0] == "x" and found["Cwell1"][0] == "y"
    assert found["Cwell1"][2] == pytest.approx(2 * found["Cwell0"][2], rel=1e-4)


@pytest.mark.skipif(not os.path.isfile(KIT_MODELS), reason="no IHP SG13G2 kit")
def test_kit_junction_against_ngspice():
    # ngspice AC of the kit's ddnwpsub (ab=82.516p pb=36.44u) at 1.19 V and 27 C gave 19.847 fF
    model = wells.junction_model(KIT_MODELS)
    assert wells.capacitance(model, 82.516, 36.44, 4, 1.19) == pytest.approx(19.847e-15, rel=2e-3)


def test_model_terms_read_at_pwell_edge():
    model = wells.junction_model(MODELS)
    assert model["cjsw"] == pytest.approx(400e-18)
    assert model["php"] == pytest.approx(1.0)
    assert model["corner_length"] == pytest.approx(4.0)


# inputs that must fail

def test_missing_gds(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(NETLIST)
    args = [str(tmp_path / "none.gds"), str(spice), "--cell", "cell", "--out", str(tmp_path / "o"),
            "--models", MODELS, "--bias", "x=1"]
    assert wells.main(args) == 1


def test_garbled_gds(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    spice = tmp_path / "cell.spice"
    spice.write_text(NETLIST)
    args = [str(gds), str(spice), "--cell", "cell", "--out", str(tmp_path / "o"), "--models", MODELS,
            "--bias", "x=1"]
    assert wells.main(args) == 1


def test_unlabelled_well(tmp_path):
    status, out = run(tmp_path, [((0, 0), (2, 5))], [])
    assert status == 1 and not out.exists()


def test_two_nets_in_one_well(tmp_path):
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1)), ("well=y", (1, 2))], bias=("x=1", "y=1"))
    assert status == 1


def test_no_wells(tmp_path):
    status, _ = run(tmp_path, [], [("well=x", (1, 1))])
    assert status == 1


def test_missing_bias(tmp_path):
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))], bias=())
    assert status == 1


def test_garbled_bias(tmp_path):
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))], bias=("x=high",))
    assert status == 1


def test_net_not_in_netlist(tmp_path):
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=z", (1, 1))], bias=("z=1",))
    assert status == 1


def test_netlist_without_subcircuit(tmp_path):
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))], netlist="* nothing\n")
    assert status == 1


def test_model_file_without_junction(tmp_path):
    models = tmp_path / "diodes.lib"
    models.write_text(".subckt other a b\n.ends other\n")
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))], models=str(models))
    assert status == 1


def test_model_with_garbled_expression(tmp_path):
    models = tmp_path / "diodes.lib"
    models.write_text(open(MODELS).read().replace("+cj=100e-18", "+cj=__import__('os')"))
    status, _ = run(tmp_path, [((0, 0), (2, 5))], [("well=x", (1, 1))], models=str(models))
    assert status == 1
