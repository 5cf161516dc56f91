#!/usr/bin/env python3
"""Load steps on the three bias followers in the whole core, calibration state: ringing of each loop."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import numpy as np

import benchrun
import measure
from benchrun import BenchError

SETTLE_US = 1.0
WINDOW_US = 0.3
RESET_CODE = 64

# follower output, step size; vref is stepped ahead of its 2 kOhm, 5 pF filter, at the follower itself
LOOPS = [("vref", "xcore.xbias.ref_out", 2e-6), ("vdump", "xcore.vdump", 1e-6), ("vload", "xcore.vload", 1.5e-6)]


def ring_ratio(time, value, start, stop):
    """Next opposite extreme over the first extreme of a step response, both from its final value."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 50:
        raise BenchError(f"only {inside.sum()} points between {start:.3e} and {stop:.3e} s")
    t, v = time[inside], value[inside]
    final = v[t >= start + 0.8 * (stop - start)].mean()
    deviation = v - final
    first = int(np.argmax(np.abs(deviation)))
    if abs(deviation[first]) < 1e-5:
        raise BenchError(f"step moved the output by {abs(deviation[first]) * 1e6:.2f} uV only")
    later = deviation[first:] * np.sign(deviation[first])
    return max(0.0, -later.min()) / abs(deviation[first]), abs(deviation[first])


def deck(settings):
    steps = []
    for index, (name, node, size) in enumerate(LOOPS):
        up = SETTLE_US + 2 * index * WINDOW_US
        down = up + WINDOW_US
        steps.append(f"I{name} {node} 0 pwl(0 0 {up}u 0 {up + 0.001}u {size} {down}u {size} {down + 0.001}u 0)")
    return benchrun.preamble(settings, "aurtune bias followers, load steps in calibration") + f"""{benchrun.held_core(settings, RESET_CODE, 1, 2)}
* load steps with 1 ns edges, one follower at a time
{chr(10).join(steps)}

.options method=gear rshunt=1e11
.control
set num_threads=1
option itl4=100
save {' '.join(node for _, node, _ in LOOPS)}
tran 0.2n {SETTLE_US + 2 * len(LOOPS) * WINDOW_US}u 0 0.5n
wrdata loops.txt {' '.join(f"v({node})" for _, node, _ in LOOPS)}
.endc
.end
"""


def main():
    settings = benchrun.corner()
    folder = settings["dir"]
    benchrun.run_ngspice(deck(settings), folder, "loops")
    data = measure.read_columns(folder / "loops.txt", 2 * len(LOOPS))
    time = data[:, 0]
    worst = 0.0
    for index, (name, _, _) in enumerate(LOOPS):
        up = (SETTLE_US + 2 * index * WINDOW_US) * 1e-6
        for edge, start in [("rise", up), ("fall", up + WINDOW_US * 1e-6)]:
            ratio, swing = ring_ratio(time, data[:, 2 * index + 1], start, start + WINDOW_US * 1e-6)
            print(f"{name}_{edge}_ring = {ratio:.4f}")
            print(f"{name}_{edge}_swing_mv = {swing * 1e3:.4f}")
            worst = max(worst, ratio)
    print(f"ring_ratio = {worst:.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
