#!/usr/bin/env python3
"""Bandpass THD at fo: the code nearest 2.00 MHz by a search on fo per code, then transients at 0.5 and 1 uA peak."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure

PERIODS_SETTLE = 8
PERIODS_KEPT = 6
PEAKS_UA = {"thd_pct": 0.5, "thd_1ua_pct": 1.0}


def tone_deck(settings, code, fo, peak_ua):
    stop = (PERIODS_SETTLE + PERIODS_KEPT) / fo
    start = PERIODS_SETTLE / fo
    return benchrun.preamble(settings, f"aurtune bandpass tone at {fo / 1e6:.4f} MHz", parents=False) + f"""
.param code={code} bw0=1 bw1=0
.include $ROOT/benches/runmode.spice
Xpd iin 0 photodiode average=0
Itone iin 0 sin(0 {peak_ua}u {fo})

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
{benchrun.tone_record(fo, start, stop)}
.endc
.end
"""


def centre_at(settings, code):
    fo, _ = benchrun.bandpass(settings, code, 0, settings["dir"] / f"code{code}")
    return fo


def search(settings):
    """Bisection on the monotonic fo per code for the code whose fo is nearest the target."""
    low, high = 0, 127
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = centre_at(settings, middle)
        if found[middle] < measure.TARGET_HZ:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in found:
            found[code] = centre_at(settings, code)
    return min((low, high), key=lambda code: abs(found[code] - measure.TARGET_HZ)), found


def main():
    settings = benchrun.corner()
    code, found = search(settings)
    fo = found[code]
    print(f"code = {code}")
    print(f"fo_mhz = {fo / 1e6:.5f}")
    for name, peak in PEAKS_UA.items():
        folder = settings["dir"] / name
        benchrun.run_ngspice(tone_deck(settings, code, fo, peak), folder, "tone")
        data = measure.read_columns(folder / "tone.txt", 2)
        print(f"{name} = {measure.thd_pct(data[:, 0], data[:, 1], fo):.4f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
