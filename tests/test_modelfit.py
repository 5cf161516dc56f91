import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import numpy as np
import pytest

import modelfit
from modelfit import FitError

CASES = Path(__file__).resolve().parent / "cases"
CURRENTS = [0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 12e-6]
FO = 2e6


def level(current):
    return math.log(current / 2e-6)


# laws in L

def test_log_polynomial_known_answer():
    values = [17e-3 + 1.4e-3 * level(io) + 0.25e-3 * level(io) ** 2 for io in CURRENTS]
    assert modelfit.log_polynomial(CURRENTS, values, 2, 1e-6) == pytest.approx([17e-3, 1.4e-3, 0.25e-3], rel=1e-9)


def test_log_polynomial_takes_either_order():
    values = [0.98 + 0.001 * level(io) for io in CURRENTS]
    forward = modelfit.log_polynomial(CURRENTS, values, 1, 1e-6)
    assert modelfit.log_polynomial(CURRENTS[::-1], values[::-1], 1, 1e-6) == pytest.approx(forward)
    assert forward == pytest.approx([0.98, 0.001])


def test_log_polynomial_rejects_a_kink():
    values = [17e-3 + 1.4e-3 * level(io) for io in CURRENTS]
    values[-1] *= 1.08
    with pytest.raises(FitError):
        modelfit.log_polynomial(CURRENTS, values, 2, 0.005)


@pytest.mark.parametrize("currents, values", [
    ([1e-6, 2e-6, 4e-6], [1.0, 2.0]),
    ([1e-6, 2e-6, 4e-6, 8e-6], [1.0, float("nan"), 2.0, 3.0]),
    ([1e-6, 2e-6, 2e-6, 8e-6], [1.0, 2.0, 2.5, 3.0]),
    ([-1e-6, 2e-6, 4e-6, 8e-6], [1.0, 2.0, 2.5, 3.0]),
    ([1e-6, 2e-6], [1.0, 2.0]),
])
def test_log_polynomial_rejects_garbled_input(currents, values):
    with pytest.raises(FitError):
        modelfit.log_polynomial(currents, values, 1, 0.1)


def test_power_law_known_answer_and_order():
    values = [1.2e-9 * (io / 2e-6) ** -0.63 for io in CURRENTS]
    assert modelfit.power_law(CURRENTS, values, 1e-6) == pytest.approx((1.2e-9, 0.63), rel=1e-9)
    assert modelfit.power_law(CURRENTS[::-1], values[::-1], 1e-6) == pytest.approx((1.2e-9, 0.63), rel=1e-9)


def test_power_law_rejects_a_negative_lag():
    values = [1.2e-9 * (io / 2e-6) ** -0.63 for io in CURRENTS]
    values[2] = -values[2]
    with pytest.raises(FitError):
        modelfit.power_law(CURRENTS, values, 0.2)


# code law and bandwidth trim

CODES = [0, 32, 64, 96, 127]


def test_code_law_known_answer():
    unit, misses = modelfit.code_law(CODES, [15.6e-9 * (64 + code) for code in CODES])
    assert unit == pytest.approx(15.6e-9, rel=1e-12)
    assert misses == pytest.approx([0] * len(CODES), abs=1e-9)


def test_code_law_shows_a_bit_of_half_weight():
    # bit 5 worth 16 units instead of 32: codes 32, 96 and 127 lose 16 Iu
    currents = [15.6e-9 * (64 + code - 16 * (code >> 5 & 1)) for code in CODES]
    unit, misses = modelfit.code_law(CODES, currents)
    assert unit == pytest.approx(15.6e-9 * 0.9221, rel=1e-3)
    assert misses == pytest.approx([5.409, -9.239, 10.818, -3.830, -1.210], abs=2e-3)


def test_code_law_sees_a_small_miss_at_one_code():
    # 0.6 LSB short at code 32 alone, which the other four codes do not hide
    currents = [15.6e-9 * (64 + code - 0.6 * (code == 32)) for code in CODES]
    _, misses = modelfit.code_law(CODES, currents)
    # the fit through the other codes takes up a tenth of it
    assert misses == pytest.approx([0.040, -0.540, 0.080, 0.100, 0.120], abs=2e-3)


@pytest.mark.parametrize("codes, currents", [
    ([0, 64], [1e-6]),
    ([0, 64, 64], [1e-6, 2e-6, 2e-6]),
    ([0, 64, 127], [1e-6, 0, 3e-6]),
    ([0, 64, 127], [1e-6, float("inf"), 3e-6]),
])
def test_code_law_rejects_garbled_input(codes, currents):
    with pytest.raises(FitError):
        modelfit.code_law(codes, currents)


def test_bandwidth_ratio_known_answer_and_order():
    assert modelfit.bandwidth_ratio([0, 1, 2, 3], [0.5, 1.0, 1.5, 2.0]) == pytest.approx(1.0)
    assert modelfit.bandwidth_ratio([3, 2, 1, 0], [4.0, 3.0, 2.0, 1.0]) == pytest.approx(2.0)


def test_bandwidth_ratio_rejects_one_setting():
    with pytest.raises(FitError):
        modelfit.bandwidth_ratio([1, 1], [1.0, 1.0])


def test_delay_of_a_lag_is_positive():
    tau = 1.2e-9
    response = 1 / (1 + 2j * math.pi * FO * tau)
    assert modelfit.delay(response, FO) == pytest.approx(math.atan(2 * math.pi * FO * tau) / (2 * math.pi * FO))
    assert modelfit.delay(response.conjugate(), FO) < 0


# lag of a step response

def lag_response(time, start, lags, gain=1.0):
    """Response of one or two first-order stages in series to an ideal step at start."""
    after = np.clip(time - start, 0, None)
    if len(lags) == 1:
        out = 1 - np.exp(-after / lags[0])
    else:
        first, second = lags
        out = 1 - (first * np.exp(-after / first) - second * np.exp(-after / second)) / (first - second)
    return 1.4 + gain * out


def ramp_response(time, start, edge, lag):
    """One first-order stage driven by a linear step of the given edge."""
    ramp = lambda moment: np.clip(moment, 0, None) - lag * (1 - np.exp(-np.clip(moment, 0, None) / lag))
    return 1.4 + (ramp(time - start) - ramp(time - start - edge)) / edge


def test_step_lag_of_one_stage():
    time = np.linspace(0, 300e-9, 15001)
    response = ramp_response(time, 100e-9, 0.2e-9, 7e-9)
    assert modelfit.step_lag(time, response, 100e-9, 300e-9, 0.2e-9) == pytest.approx(7e-9, rel=1e-3)


def test_step_lag_adds_stages_and_ignores_the_sign():
    time = np.linspace(0, 300e-9, 15001)
    response = lag_response(time, 100e-9, [6e-9, 3e-9], gain=-23e-3)
    assert modelfit.step_lag(time, response, 100e-9, 300e-9) == pytest.approx(9e-9, rel=1e-3)


@pytest.mark.parametrize("change", ["unsettled", "flat", "nan", "backwards", "outside"])
def test_step_lag_rejects_garbled_input(change):
    time = np.linspace(0, 300e-9, 15001)
    response = ramp_response(time, 100e-9, 0.2e-9, 7e-9)
    start, stop = 100e-9, 300e-9
    if change == "unsettled":
        stop = 115e-9
    elif change == "flat":
        response = np.full_like(time, 1.4)
    elif change == "nan":
        response[500] = float("nan")
    elif change == "backwards":
        time = time[::-1].copy()
    else:
        stop = 400e-9
    with pytest.raises(FitError):
        modelfit.step_lag(time, response, start, stop, 0.2e-9)


# capacitors of a netlist

@pytest.mark.parametrize("text, value", [("76.9u", 76.9e-6), ("10f", 10e-15), ("0.01p", 1e-14), ("1meg", 1e6),
                                         ("2k", 2e3), ("3.3", 3.3), ("1e-12", 1e-12), ("5fF", 5e-15)])
def test_spice_number(text, value):
    assert modelfit.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_words():
    with pytest.raises(FitError):
        modelfit.spice_number("wide")


def test_subcircuit_capacitors_known_answer():
    units, fixed = modelfit.subcircuit_capacitors((CASES / "model_capacitors.spice").read_text(), "filter")
    assert sorted(units) == ["n1", "n2"]
    assert [size for _, w, l in units["n1"] for size in (w, l)] == pytest.approx([76.9e-6] * 4)
    assert [size for _, w, l in units["n2"] for size in (w, l)] == pytest.approx([50.7e-6] * 2)
    assert fixed == pytest.approx({"n1": 10e-15, "n2": 7.5e-15, "nx": 10e-15})


def test_subcircuit_capacitors_reads_only_its_subcircuit():
    units, fixed = modelfit.subcircuit_capacitors((CASES / "model_capacitors.spice").read_text(), "other")
    assert list(units) == ["a"] and fixed == {}


@pytest.mark.parametrize("name, file", [("filter", "model_capacitors_floating.spice"),
                                        ("missing", "model_capacitors.spice")])
def test_subcircuit_capacitors_rejects(name, file):
    with pytest.raises(FitError):
        modelfit.subcircuit_capacitors((CASES / file).read_text(), name)


def test_subcircuit_capacitors_of_the_biquad():
    text = (Path(__file__).resolve().parent.parent / "cells" / "biquad.spice").read_text()
    units, fixed = modelfit.subcircuit_capacitors(text, "biquad")
    assert {node: len(found) for node, found in units.items()} == {"n1": 4, "n2": 1, "n3": 1}
    assert set(fixed) == {"n1", "n2", "nx", "n3"}


# cell quantities from admittances

CELL = dict(rx_io=17e-3, skew=-0.33, alpha=0.979, tx=0.1e-9, txz=1.2e-9, tyx=0.38e-9, ky=2.2e-3, kyx=-0.93e-3,
            cy=80e-15, cyx=-43e-15, vearly=107.0, cz=9.4e-15, yoff=0.0135, zoff=0.0064)


def admittances(current, cell, frequency):
    """The small-signal responses of a cell that obeys the model's equations exactly."""
    s = 2j * math.pi * frequency
    conductance = current / cell["rx_io"]
    x_branch = conductance / (1 + s * cell["tx"])
    return {
        "yx": x_branch,
        "zx": cell["alpha"] * x_branch / (1 + s * cell["txz"]),
        "yyx": cell["kyx"] * conductance + s * cell["cyx"],
        "yy": cell["ky"] * conductance + s * cell["cy"],
        "xy": -x_branch / (1 + s * cell["tyx"]),
        "zz": current / cell["vearly"] + s * cell["cz"],
    }


def dc_of(current, cell, share=0.1):
    conductance = current / cell["rx_io"]
    return {"iy": cell["yoff"] * current, "iz": cell["zoff"] * current, "share": share,
            "plus": conductance * (1 + cell["skew"] * share), "minus": conductance * (1 - cell["skew"] * share)}


def test_cell_quantities_known_answer():
    current = 2e-6
    got = modelfit.cell_quantities(current, admittances(current, CELL, 1e3), admittances(current, CELL, FO), FO,
                                   dc_of(current, CELL))
    # tx is read as the first-order term of the lag at fo, so the lags come back within (omega*tau)^2
    for name, value in CELL.items():
        assert got[name] == pytest.approx(value, rel=0.02, abs=1e-18), name
    for name in ["rx_io", "skew", "alpha", "ky", "kyx", "cy", "cyx", "vearly", "cz", "yoff", "zoff"]:
        assert got[name] == pytest.approx(CELL[name], rel=1e-3), name


def test_cell_quantities_take_the_x_capacitance_out_of_the_lag():
    current = 0.25e-6
    cx = 18e-15
    fo = admittances(current, CELL, FO)
    fo["yx"] += 2j * math.pi * FO * cx
    low = admittances(current, CELL, 1e3)
    got = modelfit.cell_quantities(current, low, fo, FO, dc_of(current, CELL), cx)
    assert got["tx"] == pytest.approx(CELL["tx"], rel=0.02)
    # read as a lag alone, the well's 18 fF turns the X lag negative
    assert modelfit.cell_quantities(current, low, fo, FO, dc_of(current, CELL))["tx"] < 0


def test_node_capacitance_sums_grounded_capacitors_in_either_order():
    text = (CASES / "model_x_capacitance.spice").read_text()
    assert modelfit.node_capacitance(text, "cccii", "x") == pytest.approx(1.5e-15 + 2e-15 + 1.8233e-14, rel=1e-9)
    assert modelfit.node_capacitance(text, "cccii", "y") == pytest.approx(14e-15, rel=1e-9)
    assert modelfit.node_capacitance(text, "cccii", "z") == 0.0


@pytest.mark.parametrize("name", ["broken", "missing"])
def test_node_capacitance_rejects(name):
    with pytest.raises(FitError):
        modelfit.node_capacitance((CASES / "model_x_capacitance.spice").read_text(), name, "x")


def test_cell_quantities_see_swapped_dc_currents():
    current = 2e-6
    dc = dc_of(current, CELL)
    dc["plus"], dc["minus"] = dc["minus"], dc["plus"]
    got = modelfit.cell_quantities(current, admittances(current, CELL, 1e3), admittances(current, CELL, FO), FO, dc)
    assert got["skew"] == pytest.approx(-CELL["skew"], rel=1e-9)


def test_cell_quantities_reject_a_dead_cell():
    current = 2e-6
    low = admittances(current, CELL, 1e3)
    low["yx"] = -low["yx"]
    with pytest.raises(FitError):
        modelfit.cell_quantities(current, low, admittances(current, CELL, FO), FO, dc_of(current, CELL))


def law_cell(current):
    cell = dict(CELL)
    cell.update(rx_io=17e-3 + 1.4e-3 * level(current) + 0.25e-3 * level(current) ** 2,
                skew=-0.33 - 0.09 * level(current), alpha=0.979 + 5e-4 * level(current),
                cy=80e-15 + 6e-15 * level(current), yoff=0.0135 - 0.0105 * level(current),
                zoff=0.0064 + 0.0046 * level(current),
                tx=0.1e-9 * (current / 2e-6) ** -0.6, txz=1.2e-9 * (current / 2e-6) ** -0.63,
                tyx=0.38e-9 * (current / 2e-6) ** -0.9)
    return cell


def test_cell_parameters_known_answer():
    quantities = [law_cell(current) for current in CURRENTS]
    params = modelfit.cell_parameters(CURRENTS, quantities)
    expected = dict(rx0=17e-3, rx1=1.4e-3, rx2=0.25e-3, skew0=-0.33, skew1=-0.09, skew2=0, alpha=0.979, alpha1=5e-4,
                    cy=80e-15, cy1=6e-15, yoff0=0.0135, yoff1=-0.0105, yoff2=0, zoff0=0.0064, zoff1=0.0046,
                    tx=0.1e-9, px=0.6, txz=1.2e-9, pxz=0.63, tyx=0.38e-9, pyx=0.9,
                    ky=CELL["ky"], kyx=CELL["kyx"], cyx=CELL["cyx"], vearly=CELL["vearly"], cz=CELL["cz"])
    assert sorted(params) == sorted(expected)
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_cell_parameters_in_reverse_order():
    quantities = [law_cell(current) for current in CURRENTS]
    forward = modelfit.cell_parameters(CURRENTS, quantities)
    backward = modelfit.cell_parameters(CURRENTS[::-1], quantities[::-1])
    assert backward == pytest.approx(forward)


def test_cell_parameters_reject_garbled_input():
    quantities = [law_cell(current) for current in CURRENTS]
    with pytest.raises(FitError):
        modelfit.cell_parameters(CURRENTS[:-1], quantities)
    quantities[3] = dict(quantities[3], vearly=float("nan"))
    with pytest.raises(FitError):
        modelfit.cell_parameters(CURRENTS, quantities)


def test_cell_parameters_reject_a_capacitive_x_terminal():
    quantities = [law_cell(current) for current in CURRENTS]
    quantities[0] = dict(quantities[0], tx=-1e-11)
    with pytest.raises(FitError):
        modelfit.cell_parameters(CURRENTS, quantities)
