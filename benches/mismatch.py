#!/usr/bin/env python3
"""Mismatch sample: detector offset and lowpass pair per code in calibration, the search replayed, fo of the code.

Every ngspice run of a sample has the same netlist and seed, so it draws the same mismatch.
The detector noise comes from .noise and is an estimate, since ngspice transients are silent.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure
from benchrun import BenchError

TONE_HZ = 2.0e6
TONE_UA = 1.5
HARMONICS = 15
COARSE = list(range(0, 128, 8)) + [127]
CLOCK_NS = 125.0
SETTLE_NS = 2000.0
TOLERANCES = [1e-3, 2e-3]
STAIRCASE_UV = [50.0 * (step - 8) + 25.0 for step in range(16)]


def calibration_state(settings, code):
    """The core held in calibration at one code, tone static, detector clocked, current into rcal."""
    vddd = settings["vddd"]
    bits = "\n".join(f"Xcode{bit} code{bit} 0 logicdrive level={vddd * ((code >> bit) & 1)}" for bit in range(7))
    return f"""
Xcore iin lp bp hp iref code0 code1 code2 code3 code4 code5 code6 bw0 bw1 tone az strobe cal sign vdda vddd 0 core
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}
Xiref iref 0 irefsource
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload
Xpd iin 0 photodiode average=0
{bits}
Xbw0 bw0 0 logicdrive level={vddd}
Xbw1 bw1 0 logicdrive level=0
Xtone tone 0 logicdrive level=0
Xcal cal 0 logicdrive level={vddd}
Vaz az_src 0 pulse(0 {vddd} {2 * CLOCK_NS}n 200p 200p {CLOCK_NS - 0.2}n {4 * CLOCK_NS}n)
Raz az_src az 50
Vstrobe strobe_src 0 pulse(0 {vddd} {CLOCK_NS}n 200p 200p {CLOCK_NS - 0.2}n {4 * CLOCK_NS}n)
Rstrobe strobe_src strobe 50
"""


def staircase():
    """Current pulses into rcal, applied between each auto-zero sample and its strobe."""
    points = ["0 0"]
    for index, microvolts in enumerate(STAIRCASE_UV):
        sample = SETTLE_NS + index * 4 * CLOCK_NS + 3 * CLOCK_NS
        current = microvolts * 1e-6 / 10e3
        points += [f"{sample + 20}n 0", f"{sample + 25}n {current:.4e}",
                   f"{sample + 2 * CLOCK_NS + 60}n {current:.4e}", f"{sample + 2 * CLOCK_NS + 65}n 0"]
    return " ".join(points)


def deck(settings, control):
    """Every run of a sample uses this one netlist, so all draw the same mismatch."""
    return (benchrun.preamble(settings, "aurtune mismatch sample")
            + calibration_state(settings, 64) + f"""
Istair 0 xcore.rcal pwl({staircase()})
Iprobe 0 xcore.n1 dc 0 ac 1

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
""")


def pair_difference(folder, name):
    """Lowpass pair V(T/4) - V(-T/4) at the rcal node for the +-1.5 uA square tone, from its odd harmonics."""
    data = measure.read_columns(folder / name, 3)
    freq, real = data[:, 0], data[:, 1]
    total = 0.0
    for order in range(1, HARMONICS + 1, 2):
        index = int(np.argmin(np.abs(freq - order * TONE_HZ)))
        if abs(freq[index] - order * TONE_HZ) > 1.0:
            raise BenchError(f"no point at harmonic {order} in {name}")
        total += 8 * TONE_UA * 1e-6 / (order * np.pi) * (-1) ** ((order - 1) // 2) * real[index]
    return total


def set_code(settings, code):
    return [f"alter v.xcode{bit}.vdrive dc {settings['vddd'] * ((code >> bit) & 1)}" for bit in range(7)]


def sweep(settings, codes, folder):
    """Pair difference per code, one ngspice run over all codes."""
    lines = ["alter i.xpd.ipd acmag 0"]
    for code in codes:
        lines += set_code(settings, code)
        lines.append(f"ac lin {HARMONICS} {TONE_HZ} {HARMONICS * TONE_HZ}")
        lines.append(f"wrdata pair{code}.txt v(xcore.rcal)")
    benchrun.run_ngspice(deck(settings, "\n".join(lines)), folder, "sweep")
    return {code: pair_difference(folder, f"pair{code}.txt") for code in codes}


def detector_offset(settings, folder):
    """Input-referred offset from the staircase: the step where the latch turns from low to high.

    The step is read at the rcal node itself, between the auto-zero sample and the strobe.
    """
    count = len(STAIRCASE_UV)
    stop = SETTLE_NS + count * 4 * CLOCK_NS + 6 * CLOCK_NS
    lines = [f"tran 0.5n {stop}n", "save xcore.sign_high xcore.rcal"]
    for index in range(count):
        sample = SETTLE_NS + index * 4 * CLOCK_NS + 3 * CLOCK_NS
        strobe = sample + 2 * CLOCK_NS
        lines += [
            f"meas tran before{index} find v(xcore.rcal) at={sample + 3}n",
            f"meas tran after{index} find v(xcore.rcal) at={strobe + 3}n",
            f"let step{index} = after{index} - before{index}",
            f'echo "step{index} = $&step{index}"',
            f"meas tran latch{index} find v(xcore.sign_high) at={strobe + CLOCK_NS - 10}n",
            f'echo "latch{index} = $&latch{index}"',
        ]
    # Some samples stop with 'timestep too small' on an npn13G2 at a strobe edge, some at the default
    # reltol and others at a looser one, so the looser one is tried when the first stops. The steps
    # are read at the node, so the tolerance does not enter the offset.
    for reltol in TOLERANCES:
        try:
            text = benchrun.run_ngspice(deck(settings, "\n".join([f"option reltol={reltol} itl4=100"] + lines)),
                                        folder, f"offset_{reltol}")
            break
        except BenchError as error:
            if reltol == TOLERANCES[-1]:
                raise error
    print(f"offset_reltol = {reltol}")
    values = benchrun.figures(text)
    missing = [name for index in range(count) for name in (f"latch{index}", f"step{index}") if name not in values]
    if missing:
        raise BenchError(f"offset run printed no {', '.join(missing)}")
    high = [values[f"latch{index}"] > settings["vdd"] / 2 for index in range(count)]
    turns = [index for index in range(1, count) if high[index] and not high[index - 1]]
    if len(turns) != 1 or any(high[:turns[0]]) or not all(high[turns[0]:]):
        raise BenchError(f"latch decisions over the staircase are not one clean turn: {high}")
    turn = turns[0]
    return -0.5 * (values[f"step{turn - 1}"] + values[f"step{turn}"])


def run_at(settings, code, commands, folder, output, columns):
    """One run of the sample's netlist at a code, returning the columns it wrote."""
    benchrun.run_ngspice(deck(settings, "\n".join(set_code(settings, code) + commands)), folder, folder.name)
    return measure.read_columns(folder / output, columns)


def noise_estimate(settings, code, folder):
    """RMS of the sampled pair from .noise between rcal and vload, weighted by 4 sin^2(w T/4), in volts."""
    data = run_at(settings, code, ["alter i.xpd.ipd acmag 0",
                                   "noise v(xcore.rcal, xcore.vload) Iprobe dec 40 10k 200meg",
                                   "setplot noise1", "wrdata noise.txt onoise_spectrum"], folder, "noise.txt", 2)
    freq, density = data[:, 0], data[:, 1]
    weight = 4 * np.sin(2 * np.pi * freq * 0.25 / TONE_HZ) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, freq)))


def run_centre(settings, code, folder):
    """Centre and Q after calibration: run mode, half step on, input at the photodiode."""
    data = run_at(settings, code, ["alter v.xcal.vdrive dc 0", "alter iprobe acmag 0", "ac dec 60 100k 100meg",
                                   "wrdata ac.txt i(v.xbp.vsense)"], folder, "ac.txt", 3)
    return measure.bandpass_centre(data[:, 0], data[:, 1] + 1j * data[:, 2])


def main():
    settings = benchrun.corner()
    folder = settings["dir"]

    offset = detector_offset(settings, folder / "offset")
    coarse = sweep(settings, COARSE, folder / "coarse")
    values = [coarse[code] for code in COARSE]

    # the pair is a dispersion curve over code, so only its sign must turn once, from below to above
    decided = [value + offset > 0 for value in values]
    if sum(1 for first, second in zip(decided, decided[1:]) if first != second) > 1 or decided[0] and not decided[-1]:
        raise BenchError(f"decisions over code turn more than once: {decided}")

    # fine sweep inside the bracket where the decision turns
    if decided[0]:
        chosen = 0
        fine = {}
    elif not decided[-1]:
        chosen = 127
        fine = {}
    else:
        turn = decided.index(True)
        fine = sweep(settings, list(range(COARSE[turn - 1], COARSE[turn] + 1)), folder / "fine")
        below = [code for code, value in sorted(fine.items()) if value + offset <= 0]
        if below != list(range(COARSE[turn - 1], COARSE[turn - 1] + len(below))):
            raise BenchError(f"decisions inside the bracket turn more than once: {fine}")
        chosen = below[-1]

    # search and votes replayed: noiseless decisions turn once, so the code is the last one read below
    fo, quality = run_centre(settings, chosen, folder / "run")
    print(f"detector_offset_uv = {offset * 1e6:.2f}")
    print(f"code = {chosen}")
    print(f"q = {quality:.4f}")
    print(f"fo_error_pct = {measure.error_pct(fo):.4f}")

    if len(fine) >= 2:
        codes = sorted(fine)
        slope = (fine[codes[-1]] - fine[codes[0]]) / (codes[-1] - codes[0])
        pct_per_code = 100.0 / (64.0 + chosen)
        noise = noise_estimate(settings, chosen, folder / "noise")
        print(f"noise_estimate_uv_rms = {noise * 1e6:.2f}")
        print(f"noise_estimate_fo_pct_rms = {noise / slope * pct_per_code:.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
