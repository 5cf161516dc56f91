#!/usr/bin/env python3
"""Long records on the Verilog-A model, with the parameters that the model bench fitted at each corner."""
import argparse
import csv
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun
import measure
import modelrun

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": (1.2, 27.0), "ss_cold": (1.08, -40.0), "ff_hot": (1.32, 85.0)}
IREF_SCALES = [0.8, 0.9, 1.0, 1.1, 1.2]
AVERAGES_UA = [-2.0, -1.0, 0.0, 1.0, 2.0]
TEMPERATURES = [-40.0, -20.0, 0.0, 27.0, 50.0, 85.0]
PEAKS_UA = [0.25, 0.5, 0.75, 1.0, 1.5, 2.0]
PERIODS_SETTLE = 8
PERIODS_KEPT = 6
# parameters that follow IREF: every bias current of the core is a copy of it
IREF_PARAMETERS = ["iu1", "io5", "io_in"]


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def tone_deck(params, vddd, code, fo, peak_ua, temp):
    stop = (PERIODS_SETTLE + PERIODS_KEPT) / fo
    start = PERIODS_SETTLE / fo
    return f"""aurtune model, bandpass tone of {peak_ua} uA peak at {fo / 1e6:.4f} MHz
{modelrun.run_mode(params, vddd, code, temp=temp)}
Itone iin 0 sin(0 {peak_ua}u {fo})
.options method=gear
.control
pre_osdi {modelrun.OSDI}
set num_threads=1
{benchrun.tone_record(fo, start, stop)}
.endc
.end
"""


def corner_records(corner, fit, folder):
    vddd, temp = CORNERS[corner]
    params = fit["params"]
    detector = {name: fit[name] for name in ["delay_ns", "fall_ns", "store_lag_ns", "compare_lag_ns"]}
    rows = {"iref": [], "average": [], "temperature": [], "thd": [], "pdtone": []}

    for scale in IREF_SCALES:
        scaled = dict(params, **{name: params[name] * scale for name in IREF_PARAMETERS if name in params})
        code, _ = modelrun.calibrate(scaled, vddd, folder / f"iref_{scale:.1f}", temp=temp, **detector)
        fo, _ = modelrun.bandpass(scaled, vddd, code, folder / f"iref_{scale:.1f}_ac", temp=temp)
        rows["iref"].append([corner, scale, code, f"{measure.error_pct(fo):.3f}"])

    for average in AVERAGES_UA:
        code, _ = modelrun.calibrate(params, vddd, folder / f"average_{average:+.0f}", average_ua=average, temp=temp,
                                     **detector)
        fo, _ = modelrun.bandpass(params, vddd, code, folder / f"average_{average:+.0f}_ac", average_ua=average,
                                  temp=temp)
        rows["average"].append([corner, average, code, f"{measure.error_pct(fo):.3f}"])

    code, _ = modelrun.calibrate(params, vddd, folder / "calibration", temp=temp, **detector)
    for tone_ua in (0.0, 0.5):
        for average in (-2.0, 0.0, 2.0):
            found, _ = modelrun.calibrate(params, vddd, folder / f"pdtone_{tone_ua}_{average:+.0f}", temp=temp,
                                          average_ua=average, pd_tone_ua=tone_ua, **detector)
            rows["pdtone"].append([corner, tone_ua, average, found])

    if corner == "tt":
        for temperature in TEMPERATURES:
            fo, _ = modelrun.bandpass(params, vddd, code, folder / f"temperature_{temperature:+.0f}",
                                      temp=temperature)
            rows["temperature"].append([corner, temperature, code, f"{measure.error_pct(fo):.3f}"])

    fo, _ = modelrun.bandpass(params, vddd, code, folder / "thd_ac", temp=temp)
    for peak in PEAKS_UA:
        run = folder / f"thd_{peak}"
        benchrun.run_ngspice(tone_deck(params, vddd, code, fo, peak, temp), run, "tone")
        data = measure.read_columns(run / "tone.txt", 2)
        rows["thd"].append([corner, peak, f"{measure.thd_pct(data[:, 0], data[:, 1], fo):.3f}"])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", type=Path, required=True,
                        help="a model bench run (signoff sim ... model --out FOLDER): FOLDER/spec/model/CORNER/params.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records" / "model")
    args = parser.parse_args()
    headers = {"iref": ["corner", "iref_scale", "code", "fo_error_pct"],
               "average": ["corner", "average_ua", "code", "fo_error_pct"],
               "temperature": ["corner", "temp_c", "code", "fo_error_pct"],
               "thd": ["corner", "amplitude_ua", "thd_pct"],
               "pdtone": ["corner", "pd_tone_ua", "average_ua", "code"]}
    every = {name: [] for name in headers}
    try:
        for corner in CORNERS:
            path = args.fits / "spec" / "model" / corner / "params.json"
            fit = json.loads(path.read_text())
            for name, rows in corner_records(corner, fit, args.out / corner).items():
                every[name] += rows
    except (OSError, KeyError, ValueError, benchrun.BenchError, measure.MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
    for name, header in headers.items():
        write(args.out / f"{name}.csv", header, every[name])


if __name__ == "__main__":
    main()
