#!/usr/bin/env python3
"""Mismatch sample: the calibration replayed on the sample's core, then fo of the code it selects in run mode."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure
import replay
from benchrun import BenchError

TONE_HZ = 2.0e6
TONE_UA = 1.5
HARMONICS = 15
CLOCK_NS = 125.0
PERIOD_NS = 4 * CLOCK_NS
START_NS = 250.0
AVERAGES_UA = [-2.0, 0.0, 2.0]

TOLERANCES = [1e-3, 1e-4]

# offset staircase, up then down, one step a tone period
STAIR_SETTLE_PERIODS = 3
STAIR_UV = [120.0 * step - 480.0 for step in range(9)]
STAIR_BAND_UV = 70.0

# tone transient: the first code settles from the operating point, the next ones from the code step
# as in the logic's trials, which decide on the pair that ends in the fourth period
FIRST_PERIODS = 6
NEXT_PERIODS = 4
KEPT_PERIODS = 1
TONE_RUNS = 3

# The AC pair leaves out the preamp's lag at the auto-zero and the delays that the delay cell centres,
# and its lock read one to two codes below the tone transient's in the samples tried, so the first
# transient takes the three codes above it.
FIRST_CODES = [1, 2, 3]

# detector nodes read in the transients
STROBE = "xcore.xdetector.strobeint"
AUTOZERO = "xcore.xdetector.azint"
LATCH = ("xcore.xdetector.lata", "xcore.xdetector.latb")
NODES = [STROBE, AUTOZERO, "xcore.rcal", LATCH[0], LATCH[1], "xcore.sign_high"]


def code_levels(settings, code):
    return [settings["vddd"] * ((code >> bit) & 1) for bit in range(7)]


def deck(settings, title, drives, control):
    """The sample's core in calibration with the given drives; the bench sources draw no mismatch."""
    return benchrun.preamble(settings, title) + f"""
Xcore iin lp bp hp iref code0 code1 code2 code3 code4 code5 code6 bw0 bw1 tone az strobe cal done sign vdda vddd 0 core
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {settings['vddd']}
Xiref iref 0 irefsource
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload
Xpd iin 0 photodiode average=0
Xbw0 bw0 0 logicdrive level={settings['vddd']}
Xbw1 bw1 0 logicdrive level=0
Xcal cal 0 logicdrive level={settings['vddd']}
Xdone done 0 logicdrive level=0
{drives}
""" + benchrun.control_block(control)


IDLE_DETECTOR = """Xaz az 0 logicdrive level=0
Xstrobe strobe 0 logicdrive level=0
Iprobe 0 xcore.n1 dc 0 ac 1
"""


def static_drives(settings, code):
    """Tone held low, with its sink cancelled, so that N1 carries the tone's average of zero."""
    bits = "\n".join(f"Xcode{bit} code{bit} 0 logicdrive level={level}"
                     for bit, level in enumerate(code_levels(settings, code)))
    return f"""{bits}
Xtone tone 0 logicdrive level=0
Ibalance 0 xcore.n1 dc {TONE_UA}u
"""


def clocked_drives(settings, tone):
    """Tone high in the first two clocks of each period, strobe in the second, auto-zero in the third.

    They come through 1 kOhm with 200 ps edges, as from the logic in the whole bench.
    """
    vddd = settings["vddd"]
    pulse = lambda delay, width: f"pulse(0 {vddd} {START_NS + delay}n 200p 200p {width - 0.2}n {PERIOD_NS}n)"
    tone_source = f"Vtone tone_src 0 {pulse(0, 2 * CLOCK_NS)}" if tone else "Vtone tone_src 0 0"
    return f"""{tone_source}
Rtone tone_src tone 1k
Vstrobe strobe_src 0 {pulse(CLOCK_NS, CLOCK_NS)}
Rstrobe strobe_src strobe 1k
Vaz az_src 0 {pulse(2 * CLOCK_NS, CLOCK_NS)}
Raz az_src az 1k
"""


def period_start(period):
    return (START_NS + period * PERIOD_NS) * 1e-9


def read_transient(folder, name):
    data = replay.rising_rows(measure.read_columns(folder / name, 1 + len(NODES)))
    return {node: data[:, index + 1] for index, node in enumerate(NODES)} | {"time": data[:, 0]}


def sample_reads(settings, trace, periods):
    """Per tone period: the rcal step and latch input change between the auto-zero and the strobe, and the decision.

    The strobe read is in the given period, the auto-zero one in the period before.
    """
    time = trace["time"]
    half = settings["vdd"] / 2
    strobes = replay.pick_after(replay.crossings(time, trace[STROBE], half), [period_start(p) for p in periods])
    autozeros = replay.pick_after(replay.crossings(time, trace[AUTOZERO], half, rising=False),
                                  [period_start(p - 1) + 2 * CLOCK_NS * 1e-9 for p in periods])
    if np.any(strobes - autozeros > 0.7 * PERIOD_NS * 1e-9) or np.any(strobes < autozeros):
        raise BenchError("auto-zero and strobe instants are not a half period apart")
    rcal = replay.values_at(time, trace["xcore.rcal"], strobes) - replay.values_at(time, trace["xcore.rcal"], autozeros)
    latch = replay.values_at(time, trace[LATCH[0]] - trace[LATCH[1]], strobes)
    decisions = replay.values_at(time, trace["xcore.sign_high"], strobes + 100e-9) > half
    return rcal, latch, decisions


def detector_offset(settings, code, folder):
    """Offset and hysteresis from an up and a down staircase into rcal, each decision after its own auto-zero.

    The steps are the injected current times the nominal 10 kOhm, the scale of the lowpass current in the
    tone transient. Returns the offset, the hysteresis and the line from that step to the latch input.
    """
    levels = np.array(STAIR_UV + STAIR_UV[::-1]) * 1e-6
    first = STAIR_SETTLE_PERIODS
    points = ["0 0"]
    for index, step in enumerate(levels):
        autozero = START_NS + (first + index - 1) * PERIOD_NS + 3 * CLOCK_NS
        current = step / 10e3
        points += [f"{autozero + 20}n 0", f"{autozero + 25}n {current:.4e}",
                   f"{autozero + 2 * CLOCK_NS + 60}n {current:.4e}", f"{autozero + 2 * CLOCK_NS + 65}n 0"]
    stop = period_start(first + len(levels)) * 1e9
    drives = static_drives(settings, code) + clocked_drives(settings, tone=False) + \
        f"Istair 0 xcore.rcal pwl({' '.join(points)})\n"
    trace = transient(settings, "aurtune mismatch offset staircase", drives, stop, folder, "stair")
    _, latch, decisions = sample_reads(settings, trace, range(first, first + len(levels)))

    count = len(STAIR_UV)
    band = STAIR_BAND_UV * 1e-6
    print("stair_decisions_up = " + "".join("1" if high else "0" for high in decisions[:count]))
    print("stair_decisions_down = " + "".join("1" if high else "0" for high in decisions[count:]))
    upward = replay.staircase_threshold(levels[:count], decisions[:count], band)
    downward = replay.staircase_threshold(levels[count:], decisions[count:], band)
    # the first step still carries the settling from the operating point
    gain, intercept = np.polyfit(levels[1:], latch[1:], 1)
    if gain >= 0:
        raise BenchError(f"latch input rises with the rcal step ({gain:.1f}), so the readout is not the detector's")
    return -0.5 * (upward + downward), upward - downward, (gain, intercept)


def transient(settings, title, drives, stop_ns, folder, name):
    """One transient of the detector nodes; a run that stops is tried once more at a tighter tolerance.

    Some samples stop with 'timestep too small' on a preamp npn13G2 at a strobe edge, at the default
    reltol. A tighter reltol got through them in every case tried, at about 1.6 times the time.
    """
    for reltol in TOLERANCES:
        control = [f"option reltol={reltol} itl4=100", f"save {' '.join(NODES)}", f"tran 2n {stop_ns}n",
                   f"wrdata {name}.txt {' '.join(f'v({node})' for node in NODES)}"]
        try:
            benchrun.run_ngspice(deck(settings, title, drives, "\n".join(control)), folder, f"{name}_{reltol}")
            break
        except BenchError as error:
            if reltol == TOLERANCES[-1]:
                raise error
    print(f"{name}_reltol = {reltol}")
    return read_transient(folder, f"{name}.txt")


def tone_pairs(settings, codes, folder, line):
    """Effective pair per code and its latch decisions, from one transient with the tone running.

    The pair is the latch input change between the auto-zero and the strobe, referred back to the rcal
    step by the staircase's line, so that it carries every delay and lag of the real sample instants.
    """
    vddd = settings["vddd"]
    starts = [0] + [FIRST_PERIODS + NEXT_PERIODS * index for index in range(len(codes) - 1)]
    ends = starts[1:] + [FIRST_PERIODS + NEXT_PERIODS * (len(codes) - 1)]
    bits = []
    for bit in range(7):
        levels = [vddd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {levels[0]}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            edge = START_NS + start * PERIOD_NS
            points += [f"{edge}n {before}", f"{edge + 0.2}n {after}"]
        bits.append(f"Vcode{bit} code{bit}_src 0 pwl({' '.join(points)})\nRcode{bit} code{bit}_src code{bit} 1k")
    drives = "\n".join(bits) + "\n" + clocked_drives(settings, tone=True)
    stop = period_start(ends[-1]) * 1e9 + CLOCK_NS + 150
    trace = transient(settings, "aurtune mismatch calibration replay", drives, stop, folder, "tone")
    gain, intercept = line
    result = {}
    for code, end in zip(codes, ends):
        rcal, latch, decisions = sample_reads(settings, trace, range(end - KEPT_PERIODS, end))
        result[code] = (float(np.mean((latch - intercept) / gain)), float(np.mean(rcal)), decisions)
    return result


def pair_difference(folder, name):
    """Lowpass pair V(T/4) - V(-T/4) at the rcal node for the square tone, from its odd harmonics."""
    data = measure.read_columns(folder / name, 3)
    freq, real = data[:, 0], data[:, 1]
    total = 0.0
    for order in range(1, HARMONICS + 1, 2):
        index = int(np.argmin(np.abs(freq - order * TONE_HZ)))
        if abs(freq[index] - order * TONE_HZ) > 1.0:
            raise BenchError(f"no point at harmonic {order} in {name}")
        total += 8 * TONE_UA * 1e-6 / (order * np.pi) * (-1) ** ((order - 1) // 2) * real[index]
    return total


def ac_pair(settings, code, folder):
    control = [f"ac lin {HARMONICS} {TONE_HZ} {HARMONICS * TONE_HZ}", "wrdata pair.txt v(xcore.rcal)"]
    drives = static_drives(settings, code) + IDLE_DETECTOR
    benchrun.run_ngspice(deck(settings, f"aurtune mismatch pair at code {code}", drives, "\n".join(control)),
                         folder, "pair")
    return pair_difference(folder, "pair.txt")


def ac_search(settings, offset, folder):
    """Successive approximation on the AC pair, as the logic does, to place the transient codes."""
    trial, found = 64, {}
    for bit in range(6, -1, -1):
        trial |= 1 << bit
        found[trial] = ac_pair(settings, trial, folder / f"pair{trial}") + offset
        if found[trial] > 0:
            trial &= ~(1 << bit)
    return trial, found


def noise_estimate(settings, code, folder):
    """RMS of the sampled pair from .noise between rcal and vload, weighted by 4 sin^2(w T/4), in volts."""
    control = ["noise v(xcore.rcal, xcore.vload) Iprobe dec 40 10k 200meg", "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    drives = static_drives(settings, code) + IDLE_DETECTOR
    benchrun.run_ngspice(deck(settings, "aurtune mismatch detector noise", drives, "\n".join(control)),
                         folder, "noise")
    data = measure.read_columns(folder / "noise.txt", 2)
    freq, density = data[:, 0], data[:, 1]
    weight = 4 * np.sin(2 * np.pi * freq * 0.25 / TONE_HZ) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, freq)))


def next_codes(pairs):
    """Codes either side of the crossing extrapolated from the two codes nearest zero."""
    nearest = sorted(sorted(pairs, key=lambda code: abs(pairs[code]))[:2])
    slope = (pairs[nearest[1]] - pairs[nearest[0]]) / (nearest[1] - nearest[0])
    if slope <= 0:
        step = -2 if pairs[nearest[0]] > 0 else 2
        crossing = nearest[0] + step
    else:
        crossing = nearest[0] - pairs[nearest[0]] / slope
    low = int(np.clip(np.floor(crossing), 0, 126))
    codes = [code for code in (low, low + 1) if code not in pairs]
    return codes or [max(min(pairs) - 1, 0) if pairs[min(pairs)] > 0 else min(max(pairs) + 1, 127)]


def replayed_lock(settings, start, offset, line, folder):
    """Tone transients at neighbouring codes until the decision turns between two of them."""
    pairs, nodes, decisions = {}, {}, {}
    codes = sorted({int(np.clip(start + shift, 0, 127)) for shift in FIRST_CODES})
    for run in range(TONE_RUNS):
        for code, (pair, node, latched) in tone_pairs(settings, codes, folder / f"tone{run}", line).items():
            pairs[code] = pair + offset
            nodes[code] = node
            decisions[code] = latched
        found = replay.lock_code(pairs)
        if found:
            return found, pairs, nodes, decisions
        if all(value > 0 for value in pairs.values()) and min(pairs) == 0:
            return (0, 0.0), pairs, nodes, decisions
        if all(value <= 0 for value in pairs.values()) and max(pairs) == 127:
            return (127, 0.0), pairs, nodes, decisions
        codes = next_codes(pairs)
    raise BenchError(f"decision did not turn within {TONE_RUNS} tone transients: {pairs}")


def main():
    settings = benchrun.corner()
    folder = settings["dir"]

    predicted, _ = ac_search(settings, 0.0, folder / "ac")
    offset, hysteresis, line = detector_offset(settings, predicted, folder / "offset")
    (code, fraction), pairs, nodes, decisions = replayed_lock(settings, predicted, offset, line, folder)

    # the latch itself must agree with the pair outside the hysteresis
    margin = abs(hysteresis) + STAIR_BAND_UV * 1e-6
    for tried, value in pairs.items():
        if abs(value) > margin and any(latched != (value > 0) for latched in decisions[tried]):
            raise BenchError(f"latch decisions at code {tried} disagree with its pair of {value * 1e6:.0f} uV")

    errors = []
    for average in AVERAGES_UA:
        label = f"{average:+.0f}".replace("+", "p").replace("-", "m")
        fo, quality = benchrun.bandpass(settings, code, average, folder / f"run_{label}ua")
        errors.append(measure.error_pct(fo))
        print(f"fo_error_{label}ua_pct = {errors[-1]:.4f}")
        print(f"q_{label}ua = {quality:.4f}")

    neighbours = sorted(pairs, key=lambda tried: abs(tried - code - 0.5))[:2]
    slope = abs(pairs[neighbours[1]] - pairs[neighbours[0]]) / abs(neighbours[1] - neighbours[0])
    noise = noise_estimate(settings, code, folder / "noise")

    print(f"ac_code = {predicted}")
    print(f"detector_offset_uv = {offset * 1e6:.2f}")
    print(f"detector_hysteresis_uv = {hysteresis * 1e6:.2f}")
    # pairs either side of the lock, effective and at the rcal node
    for label, tried in (("code", code), ("above", code + 1)):
        if tried in pairs:
            print(f"pair_{label}_uv = {pairs[tried] * 1e6:.2f}")
            print(f"node_pair_{label}_uv = {nodes[tried] * 1e6:.2f}")
    print(f"lock_code = {code + fraction:.3f}")
    print(f"pair_slope_uv_per_code = {slope * 1e6:.2f}")
    print(f"noise_estimate_uv_rms = {noise * 1e6:.2f}")
    print(f"noise_estimate_fo_pct_rms = {noise / slope * 100.0 / (64.0 + code):.4f}")
    print(f"code = {code}")
    print(f"fo_error_pct = {measure.worst_signed(errors):.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
