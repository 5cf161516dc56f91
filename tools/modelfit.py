"""Parameters of the aurtune Verilog-A model from the cccii, dac and capacitor runs of one corner."""
import math
import re

import numpy as np

REFERENCE_A = 2e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# fitted laws of the cell: quantity, degree in L, parameter names, worst miss against the largest value
LOG_LAWS = [("rx_io", 2, ["rx0", "rx1", "rx2"], 0.005),
            ("alpha", 1, ["alpha", "alpha1"], 0.005),
            ("skew", 2, ["skew0", "skew1", "skew2"], 0.05),
            ("cy", 1, ["cy", "cy1"], 0.05),
            ("yoff", 2, ["yoff0", "yoff1", "yoff2"], 0.05),
            ("zoff", 1, ["zoff0", "zoff1"], 0.1)]
# lags as power laws (quantity, value at 2 uA, exponent), within 20% since they move fo very little
POWER_LAWS = [("tx", "px"), ("txz", "pxz"), ("tyx", "pyx")]
POWER_TOLERANCE = 0.2
MEANS = ["ky", "kyx", "cyx", "vearly", "cz"]


class FitError(Exception):
    pass


def _pairs(currents, values, least):
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.ndim != 1 or currents.shape != values.shape:
        raise FitError("currents and values must be equal-length vectors")
    if len(currents) < least:
        raise FitError(f"{len(currents)} points, need at least {least}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values))):
        raise FitError("non-finite input")
    if np.any(currents <= 0):
        raise FitError("currents must be positive")
    if len(np.unique(currents)) != len(currents):
        raise FitError("repeated current")
    order = np.argsort(currents)
    return currents[order], values[order]


def log_polynomial(currents, values, degree, tolerance):
    """Coefficients c0, c1, ... of value = sum(c_k * L^k) with L = ln(Io/2 uA), by least squares.

    A fit whose worst point misses by more than tolerance times the largest value is an error, so a kink
    in the data never passes as a smooth law.
    """
    currents, values = _pairs(currents, values, degree + 2)
    level = np.log(currents / REFERENCE_A)
    coefficients = np.polyfit(level, values, degree)
    scale = np.max(np.abs(values))
    if scale == 0:
        raise FitError("all values are zero")
    worst = float(np.max(np.abs(np.polyval(coefficients, level) - values)) / scale)
    if worst > tolerance:
        raise FitError(f"log polynomial of degree {degree} misses by {100 * worst:.2f}% of the largest value")
    return [float(value) for value in coefficients[::-1]]


def power_law(currents, values, tolerance):
    """Value at 2 uA and exponent p of value = v(2 uA) * (Io/2 uA)^-p, by least squares in log-log."""
    currents, values = _pairs(currents, values, 3)
    if np.any(values <= 0):
        raise FitError("a power law needs positive values")
    level = np.log(currents / REFERENCE_A)
    slope, intercept = np.polyfit(level, np.log(values), 1)
    worst = float(np.max(np.abs(np.exp(intercept + slope * level) / values - 1)))
    if worst > tolerance:
        raise FitError(f"power law misses by {100 * worst:.2f}%")
    return float(math.exp(intercept)), float(-slope)


def code_law(codes, currents, base=64):
    """Unit current Iu of I = Iu*(base + CODE) by least squares through the origin, and each code's miss in Iu."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or len(codes) < 2:
        raise FitError("codes and currents must be equal-length vectors of two or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(currents))):
        raise FitError("non-finite input")
    if np.any(currents <= 0) or np.any(codes < 0) or len(np.unique(codes)) != len(codes):
        raise FitError("codes must be distinct and non-negative, currents positive")
    steps = base + codes
    unit = float(np.dot(steps, currents) / np.dot(steps, steps))
    return unit, [float(value) for value in currents / unit - steps]


def bandwidth_ratio(settings, ratios):
    """ratio4 of Io4/Io1 = ratio4*(1 + BW)/2, by least squares over the BW settings."""
    settings = np.asarray(settings, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if settings.ndim != 1 or settings.shape != ratios.shape or len(np.unique(settings)) < 2:
        raise FitError("settings and ratios must be equal-length vectors with two settings or more")
    if not (np.all(np.isfinite(settings)) and np.all(np.isfinite(ratios))) or np.any(ratios <= 0):
        raise FitError("non-finite or non-positive input")
    weights = (1 + settings) / 2
    return float(np.dot(weights, ratios) / np.dot(weights, weights))


def delay(response, frequency):
    """Delay of a complex response from its phase at one frequency, in seconds."""
    if not (frequency > 0 and np.isfinite(response) and response != 0):
        raise FitError("delay needs a finite non-zero response and a positive frequency")
    return float(-np.angle(response) / (2 * math.pi * frequency))


def step_lag(time, response, start, stop, edge=0.0):
    """Lag of a step response, the area between the settled step and the response from start to stop.

    The input steps at start with a linear edge of the given length. The lag is the first moment of the
    impulse response, which is all that a slow signal sees of any settled linear stage. A response that
    has not settled over the last fifth of the window is an error.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 2:
        raise FitError("time and response must be equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise FitError("non-finite input")
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise")
    if not (time[0] <= start < stop <= time[-1]) or edge < 0 or edge >= stop - start:
        raise FitError("the step window lies outside the record")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(window, time, response)
    tail = window >= stop - 0.2 * (stop - start)
    if np.count_nonzero(tail) < 5:
        raise FitError("too few points in the settled part of the window")
    final = float(np.mean(values[tail]))
    change = final - values[0]
    if change == 0 or np.max(np.abs(values[tail] - final)) > 0.02 * abs(change):
        raise FitError("the step response has not settled within its window")
    return float(np.trapezoid(1 - (values - values[0]) / change, window) - edge / 2)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_capacitors(text, name, ground="vss"):
    """Grounded capacitors of one subcircuit by node: kit cap_cmim units as (instance, w, l), plain C summed."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError(f"no subcircuit {name}")
    units, fixed = {}, {}
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("+"):
            continue
        element = fields[0].lower()
        if element.startswith("x") and len(fields) > 3 and fields[3].lower() == "cap_cmim":
            if fields[2].lower() != ground:
                raise FitError(f"{fields[0]} is not grounded")
            size = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if set(size) != {"w", "l"}:
                raise FitError(f"{fields[0]} needs exactly w and l")
            units.setdefault(fields[1].lower(), []).append((fields[0], spice_number(size["w"]), spice_number(size["l"])))
        elif element.startswith("c"):
            if len(fields) != 4 or fields[2].lower() != ground:
                raise FitError(f"{fields[0]} is not a grounded capacitor with one value")
            fixed[fields[1].lower()] = fixed.get(fields[1].lower(), 0.0) + spice_number(fields[3])
    if not units:
        raise FitError(f"no cap_cmim in {name}")
    return units, fixed


def node_capacitance(text, name, node, ground="vss"):
    """Sum of the plain capacitors between one node of a subcircuit and ground, in either order."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError(f"no subcircuit {name}")
    total = 0.0
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise FitError(f"{fields[0]} has no value")
        if {fields[1].lower(), fields[2].lower()} == {node, ground}:
            total += spice_number(fields[3])
    return total


def cell_quantities(current, low, fo, frequency, dc, cx=0.0):
    """The model's quantities of one cccii at one Io from its operating point and AC runs.

    low and fo hold admittances at a low frequency and at fo: yx (X current over X voltage, Y held), zx (Z
    current over X voltage), yyx (Y current over X voltage), yy and xy (Y and X current over Y voltage, X
    held) and zz (Z current over Z voltage). dc holds the Y and Z currents with no X current (iy, iz) and the
    low-frequency X conductance with share*Io of DC current into X (plus) and out of it (minus). Currents
    are into the cell. cx is the grounded capacitance on X (the loop pair's well), which the model
    carries on its own.
    """
    omega = 2 * math.pi * frequency
    conductance = low["yx"].real
    if not conductance > 0:
        raise FitError(f"X conductance {conductance} at {current} A is not positive")
    if not (0 < dc["share"] < 1 and dc["plus"] > 0 and dc["minus"] > 0):
        raise FitError(f"X conductance with DC current at {current} A is not positive")
    # Less its grounded capacitance, the X admittance at fo is taken as an inductive lag,
    # tx = (cx - Im(Y)/omega)/G. The other lags are read with X voltage-driven, so they carry that lag
    # too and lose it here.
    x_lag = (cx - fo["yx"].imag / omega) / conductance
    return {
        "rx_io": current / conductance,
        "skew": (dc["plus"] - dc["minus"]) / (2 * dc["share"] * conductance),
        "alpha": low["zx"].real / conductance,
        "tx": x_lag,
        "txz": delay(fo["zx"], frequency) - x_lag,
        "tyx": delay(-fo["xy"], frequency) - x_lag,
        "ky": low["yy"].real / conductance,
        "kyx": low["yyx"].real / conductance,
        "cy": fo["yy"].imag / omega,
        "cyx": fo["yyx"].imag / omega,
        "vearly": current / low["zz"].real,
        "cz": fo["zz"].imag / omega,
        "yoff": dc["iy"] / current,
        "zoff": dc["iz"] / current,
    }


def cell_parameters(currents, quantities):
    """The cccii part of the model card, each law fitted over the currents given."""
    if len(currents) != len(quantities):
        raise FitError("one set of quantities a current")
    column = lambda name: [entry[name] for entry in quantities]
    params = {}
    for name, degree, names, tolerance in LOG_LAWS:
        params.update(zip(names, log_polynomial(currents, column(name), degree, tolerance)))
    for name, exponent in POWER_LAWS:
        params[name], params[exponent] = power_law(currents, column(name), POWER_TOLERANCE)
    for name in MEANS:
        values = np.asarray(column(name), dtype=float)
        if not np.all(np.isfinite(values)):
            raise FitError(f"non-finite {name}")
        params[name] = float(np.mean(values))
    return params
