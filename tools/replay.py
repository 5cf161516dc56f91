"""Sample instants, decisions and thresholds read from the detector's calibration transients."""
import numpy as np

from benchrun import BenchError


def rising_rows(data):
    """Rows of a transient record without the repeated time points that ngspice writes at breakpoints."""
    data = np.asarray(data, dtype=float)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise BenchError("time falls in the record")
    return data[np.concatenate([[True], step > 0])]


def crossings(time, signal, level, rising=True):
    """Instants where the signal crosses the level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise BenchError("time and signal must be equal-length vectors")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def values_at(time, signal, instants):
    """The signal at each instant, linearly interpolated; an instant outside the record is an error."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise BenchError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def pick_after(instants, starts):
    """The first instant after each start; a start with none after it is an error."""
    instants = np.sort(np.asarray(instants, dtype=float))
    picked = []
    for start in starts:
        later = instants[instants > start]
        if not len(later):
            raise BenchError(f"no edge after {start * 1e9:.1f} ns")
        picked.append(later[0])
    return np.array(picked)


def staircase_threshold(steps, decisions, band):
    """Input step where the decisions turn from low to high, by counting the low ones.

    Decisions may disagree with their side only within band of the threshold, and at least one
    of each kind must lie outside it; otherwise the staircase cannot be read.
    """
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if steps.ndim != 1 or steps.shape != decisions.shape or len(steps) < 4:
        raise BenchError("steps and decisions must be equal-length vectors of four or more")
    order = np.argsort(steps)
    steps, decisions = steps[order], decisions[order]
    lows = int(np.count_nonzero(~decisions))
    if lows == 0 or lows == len(steps):
        raise BenchError("the decisions do not turn over the staircase")
    threshold = 0.5 * (steps[lows - 1] + steps[lows])
    wrong = (decisions & (steps < threshold - band)) | (~decisions & (steps > threshold + band))
    if np.any(wrong):
        raise BenchError(f"decisions disagree farther than {band * 1e6:.0f} uV from the threshold: "
                         + " ".join("T" if high else "F" for high in decisions))
    if not np.any(steps < threshold - band) or not np.any(steps > threshold + band):
        raise BenchError(f"threshold {threshold * 1e6:.0f} uV too near the end of the staircase")
    return float(threshold)


def lock_code(values):
    """Last code whose value reads low, from a mapping of code to value that turns once from low to high.

    Returns the code and the fractional crossing above it, or None when the turn is not bracketed.
    """
    codes = sorted(values)
    if not codes:
        raise BenchError("no codes")
    high = [values[code] > 0 for code in codes]
    turns = [index for index in range(1, len(codes)) if high[index] != high[index - 1]]
    if len(turns) > 1 or turns and not high[turns[0]]:
        raise BenchError("decisions over code do not turn once from low to high: "
                         + ", ".join(f"{code} {'T' if up else 'F'}" for code, up in zip(codes, high)))
    if not turns:
        return None
    below, above = codes[turns[0] - 1], codes[turns[0]]
    if above - below != 1:
        return None
    fraction = values[below] / (values[below] - values[above])
    return below, float(fraction)
