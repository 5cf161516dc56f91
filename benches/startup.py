#!/usr/bin/env python3
"""Power-up of the whole core with the logic held in reset: filter nodes at reset release and npn13G2 VCE."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import benchrun
import measure
from benchrun import CODE_BITS, COSIM, BenchError
from whole import NPN

# supply ramps, fast and slow; reset is released a fixed time after each, as in the whole bench
RAMPS_US = [0.1, 3.0]
HOLD_US = 1.0
AFTER_US = 1.5
RESET_CODE = 64
AVERAGE_UA = 2.0
# the filter nodes held at reset release, then the reference gate, which hold waits for
FILTER = ["xcore.n1", "xcore.n2", "xcore.vref", "xcore.xbias.follower_gate"]
HOLD = "xcore.hold"


def label(ramp):
    return f"{ramp:g}".replace(".", "u") + ("" if "." in f"{ramp:g}" else "u")


def operating_point(settings, folder):
    """Settled filter nodes in the reset state (code 64, cal and done low), supplies up."""
    deck = benchrun.preamble(settings, "aurtune start-up, settled operating point in reset") + f"""{benchrun.held_core(settings, RESET_CODE, 0, AVERAGE_UA)}
.options method=gear rshunt=1e11
.control
set num_threads=1
op
let hold = v(xcore.hold)
echo "hold = $&hold"
""" + "\n".join(f"let settled{index} = v({node})\necho \"settled{index} = $&settled{index}\""
                for index, node in enumerate(FILTER)) + """
.endc
.end
"""
    values = benchrun.figures(benchrun.run_ngspice(deck, folder, "op"))
    missing = [node for index, node in enumerate(FILTER) if f"settled{index}" not in values]
    missing += [] if "hold" in values else ["xcore.hold"]
    if missing:
        raise BenchError("operating point printed no value for " + ", ".join(missing))
    # a reference taken with the precharge on would pin n1 and n2 to vref
    if values["hold"] > settings["vdd"] / 2:
        raise BenchError(f"start-up hold is still high ({values['hold']:.3f} V) in the settled operating point")
    return [values[f"settled{index}"] for index in range(len(FILTER))]


def transient_deck(settings, ramp):
    vdd, vddd = settings["vdd"], settings["vddd"]
    release = ramp + HOLD_US
    nodes = sorted(set(node for pair in NPN for node in pair))
    return benchrun.preamble(settings, f"aurtune start-up, {ramp} us supply ramp") + f"""
Xcore iin lp bp hp iref {' '.join(CODE_BITS)} bwo0 bwo1 tone az strobe cal done sign vdda vddd 0 core

* supplies and the reference current ramp together
Vdda vdda 0 pwl(0 0 {ramp}u {vdd})
Vddd vddd 0 pwl(0 0 {ramp}u {vddd})
Iref 0 iref pwl(0 0 {ramp}u 10u)
Rref iref 0 10meg

* pins
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload
Xpd iin 0 photodiode average={AVERAGE_UA}u
{benchrun.logic(vddd, release)}
.options method=gear rshunt=1e11
.control
set num_threads=1
option itl4=100
save {' '.join(FILTER)} {HOLD} {' '.join(nodes)}
tran 2n {release + AFTER_US}u
wrdata filter.txt {' '.join(f"v({node})" for node in FILTER)}
meas tran hold_fall when v({HOLD})={vdd / 2} fall=last
echo "hold_fall = $&hold_fall"
wrdata vce.txt {' '.join(f"v({collector})-v({emitter})" for collector, emitter in NPN)}
.endc
.end
"""


def main():
    settings = benchrun.corner()
    if not COSIM.is_file():
        raise BenchError(f"no {COSIM}: build the logic model with make")
    folder = settings["dir"]
    settled = operating_point(settings, folder / "op")

    offsets = {node: [] for node in FILTER[:2]}
    overshoots, vce_peaks = [], []
    for ramp in RAMPS_US:
        run_folder = folder / f"ramp_{label(ramp)}"
        values = benchrun.figures(benchrun.run_ngspice(transient_deck(settings, ramp), run_folder, "transient"))
        if "hold_fall" not in values:
            raise BenchError(f"hold never fell in the {ramp} us ramp")
        filter_nodes = measure.read_columns(run_folder / "filter.txt", 2 * len(FILTER))
        time = filter_nodes[:, 0]
        release = (ramp + HOLD_US) * 1e-6
        if time[-1] < release + AFTER_US * 0.9e-6:
            raise BenchError(f"transient of the {ramp} us ramp ended at {time[-1] * 1e6:.3f} us")
        at_release = [float(np.interp(release, time, filter_nodes[:, 2 * index + 1]))
                      for index in range(len(FILTER))]
        for index, node in enumerate(FILTER[:2]):
            offsets[node].append(abs(at_release[index] - settled[index]) * 1e3)
            print(f"{node.split('.')[-1]}_offset_{label(ramp)}_mv = {offsets[node][-1]:.3f}")
        gate = FILTER.index("xcore.xbias.follower_gate")
        print(f"gate_offset_{label(ramp)}_mv = {abs(at_release[gate] - settled[gate]) * 1e3:.3f}")
        print(f"hold_fall_{label(ramp)}_us = {values['hold_fall'] * 1e6 - ramp:.3f}")
        vref = filter_nodes[time <= release, 2 * FILTER.index("xcore.vref") + 1]
        overshoots.append(max(0.0, (vref.max() - settled[FILTER.index("xcore.vref")]) * 1e3))
        vce = measure.read_columns(run_folder / "vce.txt", 2 * len(NPN))
        vce_peaks.append(vce[:, 1::2].max())
        print(f"vref_overshoot_{label(ramp)}_mv = {overshoots[-1]:.3f}")
        print(f"npn_vce_max_{label(ramp)}_v = {vce_peaks[-1]:.4f}")

    print(f"n1_offset_mv = {max(offsets['xcore.n1']):.3f}")
    print(f"n2_offset_mv = {max(offsets['xcore.n2']):.3f}")
    print(f"vref_overshoot_mv = {max(overshoots):.3f}")
    print(f"npn_vce_max_v = {max(vce_peaks):.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
