#!/usr/bin/env python3
"""Whole aurtune circuit: calibration transient with the logic acting, then AC at the final code."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure
from benchrun import CODE_BITS, COSIM, BenchError

# Reset is released 50 ns after a clock edge, so the release never races the edge.
RELEASE_US = 2.05
CLOCK_US = 0.125
STOP_US = 24.0
POWER_FROM_US = 22.0
AVERAGES_UA = [-2.0, 0.0, 2.0]
# the BW pins, 01 unless the run sets the parameter bw (signoff sim ... --at bw=3)
BW = int(float(os.environ.get("SIGNOFF_BW", "1")))

# every npn13G2 as collector and emitter nets: the two of each cccii, then the detector pair
CELLS = {"xcore.xfilter.xc1": ("xcore.vref", "xcore.n1"), "xcore.xfilter.xc2": ("xcore.n2", "xcore.nx"),
         "xcore.xfilter.xc3": ("xcore.vref", "xcore.nx"), "xcore.xfilter.xc4": ("xcore.vref", "xcore.n1"),
         "xcore.xfilter.xc5": ("xcore.n1", "xcore.n3"), "xcore.xinput": ("xcore.vref", "iin")}
NPN = [(f"{cell}.base", y) for cell, (y, _) in CELLS.items()] + \
      [(f"{cell}.collector", x) for cell, (_, x) in CELLS.items()] + \
      [("xcore.xdetector.colla", "xcore.xdetector.emitter"), ("xcore.xdetector.collb", "xcore.xdetector.emitter")]


def supply(vdd, ripple_mv=None, ripple_mhz=None, ripple_phase=0.0):
    """VDDA ramped in 1 us, with an optional sine in series that runs from time zero with the ramp."""
    if ripple_mv is None:
        return f"Vdda vdda 0 pwl(0 0 1u {vdd})"
    return f"""Vdda vdda_clean 0 pwl(0 0 1u {vdd})
Vripple vdda vdda_clean sin(0 {ripple_mv}m {ripple_mhz}meg 0 0 {ripple_phase})"""


def transient_deck(settings, ripple_mv=None, ripple_mhz=None, ripple_phase=0.0):
    vdd, vddd = settings["vdd"], settings["vddd"]
    return benchrun.preamble(settings, "aurtune whole circuit, calibration and run mode") + f"""
Xcore iin lp bp hp iref {' '.join(CODE_BITS)} bwo0 bwo1 tone az strobe cal done sign vdda vddd 0 core

* supplies and the reference current ramp in 1 us
{supply(vdd, ripple_mv, ripple_mhz, ripple_phase)}
Vddd vddd 0 pwl(0 0 1u {vddd})
Iref 0 iref pwl(0 0 1u 10u)
Rref iref 0 10meg

* pins
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload

* photodiode: +2 uA average carrying the 0.5 uA supervisory tone
Xpd iin 0 photodiode average=2u
Itone iin 0 sin(0 0.5u 2meg)
{benchrun.logic(vddd, RELEASE_US, BW)}
* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
* At ff_hot the step of Rcal and the detector onto VLOAD, when calibration starts, stopped the run
* with 'timestep too small'; more iterations a step and a 2 ns step limit get through it.
option itl4=100
save done {' '.join(CODE_BITS)} vdda#branch vddd#branch bp xcore.zin xcore.xhighpass.lowpass {' '.join(sorted(set(node for pair in NPN for node in pair)))}
tran 2n {STOP_US}u
wrdata vce.txt {' '.join(f"v({collector})-v({emitter})" for collector, emitter in NPN)}
wrdata trajectory.txt v(done) {' '.join(f"v({pin})" for pin in CODE_BITS)}
meas tran done_at when v(done)={vddd / 2} rise=1
let cal_time = (done_at - {RELEASE_US}e-6) * 1e6
echo "cal_time_us = $&cal_time"
meas tran idda avg vdda#branch from={POWER_FROM_US}u to={STOP_US}u
meas tran iddd avg vddd#branch from={POWER_FROM_US}u to={STOP_US}u
let power = -(idda * {vdd} + iddd * {vddd}) * 1e3
echo "power_mw = $&power"
let power_vdda = -idda * {vdd} * 1e3
echo "power_vdda_mw = $&power_vdda"
let power_vddd = -iddd * {vddd} * 1e3
echo "power_vddd_mw = $&power_vddd"
* highpass lowpass node against the average of its input over the last four tone periods
meas tran highpass_in avg v(xcore.zin) from={POWER_FROM_US}u to={STOP_US}u
meas tran highpass_lowpass avg v(xcore.xhighpass.lowpass) from={POWER_FROM_US}u to={STOP_US}u
let highpass_settle = (highpass_lowpass - highpass_in) * 1e3
echo "highpass_settle_mv = $&highpass_settle"
""" + "\n".join(f"meas tran level{bit} find v(code{bit}) at={STOP_US}u\necho \"level{bit} = $&level{bit}\""
                 for bit in range(7)) + """
.endc
.end
"""


def write_trajectory(folder, vddd):
    """The code and CAL_DONE in the middle of every clock period from reset release, as a small CSV."""
    import numpy as np

    data = measure.read_columns(folder / "trajectory.txt", 16)
    time = data[:, 0]
    first_edge_us = np.ceil(RELEASE_US / CLOCK_US) * CLOCK_US
    periods = np.arange((first_edge_us + CLOCK_US / 2) * 1e-6, STOP_US * 1e-6, CLOCK_US * 1e-6)
    done = np.interp(periods, time, data[:, 1]) > vddd / 2
    code = sum((np.interp(periods, time, data[:, 3 + 2 * bit]) > vddd / 2).astype(int) << bit for bit in range(7))
    with open(folder / "trajectory.csv", "w") as handle:
        handle.write("after_release_us,code,cal_done\n")
        for moment, value, finished in zip(periods, code, done):
            handle.write(f"{moment * 1e6 - RELEASE_US:.4f},{value},{int(finished)}\n")
    (folder / "trajectory.txt").unlink()


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ripple-mv", type=float, help="peak of a sine in series with VDDA from time zero")
    parser.add_argument("--ripple-mhz", type=float, help="its frequency")
    parser.add_argument("--ripple-phase-deg", default="0",
                        help="its phase at time zero, or a comma-separated list for one calibration each")
    args = parser.parse_args(argv)
    if (args.ripple_mv is None) != (args.ripple_mhz is None):
        parser.error("--ripple-mv and --ripple-mhz go together")
    if args.ripple_mhz is not None and not (args.ripple_mv > 0 and args.ripple_mhz > 0):
        parser.error("ripple amplitude and frequency must be positive")
    try:
        args.phases = [float(phase) for phase in args.ripple_phase_deg.split(",")]
    except ValueError:
        parser.error(f"phases not numbers: {args.ripple_phase_deg}")
    if len(args.phases) > 1 and args.ripple_mv is None:
        parser.error("several phases need a ripple")
    return args


def calibrate(settings, folder, ripple):
    """One calibration transient and the AC runs at its code; the figures in the order they are printed."""
    values = benchrun.figures(benchrun.run_ngspice(transient_deck(settings, *ripple), folder, "transient"))
    for name in ["cal_time_us", "power_mw", "power_vdda_mw", "power_vddd_mw", "highpass_settle_mv"] + [f"level{bit}" for bit in range(7)]:
        if name not in values:
            raise BenchError(f"transient printed no {name}")
    levels = [values[f"level{bit}"] for bit in range(7)]
    for level in levels:
        if settings["vddd"] * 0.2 < level < settings["vddd"] * 0.8:
            raise BenchError(f"code bit at {level:.3f} V, neither 0 nor 1")
    code = sum(1 << bit for bit, level in enumerate(levels) if level > settings["vddd"] / 2)

    write_trajectory(folder, settings["vddd"])

    vce = measure.read_columns(folder / "vce.txt", 2 * len(NPN))
    figures = [("npn_vce_max_v", f"{vce[:, 1::2].max():.4f}")]

    errors = []
    for average in AVERAGES_UA:
        run_folder = folder / f"ac_{average:+.0f}ua".replace("+", "p").replace("-", "m")
        fo, quality = benchrun.bandpass(settings, code, average, run_folder, BW)
        errors.append(measure.error_pct(fo))
        label = f"{average:+.0f}".replace("+", "p").replace("-", "m")
        figures += [(f"fo_error_{label}ua_pct", f"{errors[-1]:.4f}"), (f"q_{label}ua", f"{quality:.4f}")]

    figures += [("code", code)] + [(name, f"{values[name]:.4f}") for name in
                                   ["cal_time_us", "power_mw", "power_vdda_mw", "power_vddd_mw", "highpass_settle_mv"]]
    worst = measure.worst_signed(errors)
    return figures + [("fo_error_pct", f"{worst:.4f}")], code, worst


def main():
    args = arguments()
    settings = benchrun.corner()
    if not COSIM.is_file():
        raise BenchError(f"no {COSIM}: build the logic model with make")
    folder = settings["dir"]

    if len(args.phases) == 1:
        figures, _, _ = calibrate(settings, folder, (args.ripple_mv, args.ripple_mhz, args.phases[0]))
        for name, value in figures:
            print(f"{name} = {value}")
        return

    # one calibration a phase, judged on the worst
    # The phases run side by side, one single-threaded ngspice each, so the bench takes the time of one.
    labels = [f"{phase:g}".replace("-", "m").replace(".", "p") for phase in args.phases]
    with ThreadPoolExecutor(max_workers=len(args.phases)) as pool:
        results = list(pool.map(lambda phase, label: calibrate(settings, folder / f"phase_{label}",
                                                               (args.ripple_mv, args.ripple_mhz, phase)),
                                args.phases, labels))
    for label, (_, code, error) in zip(labels, results):
        print(f"code_phase{label} = {code}")
        print(f"fo_error_phase{label}_pct = {error:.4f}")
    errors = [error for _, _, error in results]
    worst = errors.index(measure.worst_signed(errors))
    _, code, error = results[worst]
    print(f"worst_phase_deg = {args.phases[worst]:g}")
    print(f"code = {code}")
    print(f"fo_error_pct = {error:.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
