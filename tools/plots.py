#!/usr/bin/env python3
"""The datasheet's plots, drawn from the files that the records' bench runs leave behind."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

ROOT = Path(__file__).resolve().parent.parent


def figure(title, xlabel, ylabel):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")


def response(path):
    data = measure.read_columns(path, 3)
    return data[:, 0], 20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))


def bandpass_plot(folder, runs, labels, title, out):
    fig, axes = figure(title, "frequency (Hz)", "BP / IIN (dB)")
    for run, label in zip(runs, labels):
        frequency, gain = response(folder / run / "ac.txt")
        axes.semilogx(frequency, gain, label=label)
    axes.axvline(2e6, color="grey", linestyle=":")
    axes.set_ylim(-40, 0)
    axes.legend(fontsize=8)
    save(fig, out)


def read_rows(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"no rows in {path}")
    return rows


def trajectory_plot(path, out):
    rows = read_rows(path)
    time = np.array([float(row["after_release_us"]) for row in rows])
    code = np.array([int(row["code"]) for row in rows])
    done = np.array([int(row["cal_done"]) for row in rows])
    fig, axes = figure("Calibration, whole circuit at tt, extracted cccii", "time after reset release (us)", "CODE")
    axes.step(time, code, where="mid")
    if done.any():
        axes.axvline(time[np.argmax(done)], color="grey", linestyle=":", label="CAL_DONE")
        axes.legend(fontsize=8)
    save(fig, out)


def thd_plot(path, out):
    rows = read_rows(path)
    fig, axes = figure("Bandpass THD against tone amplitude at fo, model", "tone peak (uA)", "THD (%)")
    for corner in sorted({row["corner"] for row in rows}):
        chosen = [row for row in rows if row["corner"] == corner]
        axes.plot([float(row["amplitude_ua"]) for row in chosen], [float(row["thd_pct"]) for row in chosen],
                  marker="o", label=corner)
    axes.axhline(2, color="grey", linestyle=":")
    axes.legend(fontsize=8)
    save(fig, out)


def supply_plot(path, out):
    rows = read_rows(path)
    column = lambda name: np.array([float(row[name]) for row in rows])
    frequency = column("freq_hz")
    fig, axes = figure("Supply ripple at the core, referred to the input and as an fo shift in calibration",
                       "ripple frequency (Hz)", "input-referred (uA/V)")
    axes.loglog(frequency, column("psrr_ua_per_v"), label="VDDA, run mode")
    vddd = column("vddd_ua_per_v")
    if vddd.max() > 0.1:
        axes.loglog(frequency, vddd, label="VDDD, run mode")
    else:
        axes.plot([], [], " ", label="VDDD below 0.1 uA/V")
    axes.axhline(5, color="grey", linestyle=":")
    axes.set_ylim(bottom=0.1)
    shift = axes.twinx()
    shift.loglog(frequency, column("cal_state_pct_per_v"), color="tab:red", linestyle="--",
                 label="VDDA in calibration (right)")
    shift.set_ylabel("apparent fo shift (%/V)")
    handles, labels = axes.get_legend_handles_labels()
    more_handles, more_labels = shift.get_legend_handles_labels()
    axes.legend(handles + more_handles, labels + more_labels, fontsize=8)
    save(fig, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=Path, help="q runs at codes 0, 64 and 127 (a signoff sim --out folder)")
    parser.add_argument("--bandwidths", type=Path, help="q runs at each BW setting")
    parser.add_argument("--trajectory", type=Path, help="trajectory.csv of a whole run")
    parser.add_argument("--thd", type=Path, help="thd.csv of the model's THD record")
    parser.add_argument("--supply", type=Path, help="supply_rejection.csv of a psrr run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    if args.codes:
        bandpass_plot(args.codes / "spec" / "q", [f"tt_code_{code}.0" for code in (0, 64, 127)],
                      ["CODE = 0", "CODE = 64", "CODE = 127"], "Bandpass at BW = 01, tt, extracted cccii",
                      args.out / "bandpass_codes.png")
    if args.bandwidths:
        runs = [f"tt_bw0_{low}.0_bw1_{high}.0_code_61.0" for high in (0, 1) for low in (0, 1)]
        bandpass_plot(args.bandwidths / "spec" / "q", runs, ["BW = 00", "BW = 01", "BW = 10", "BW = 11"],
                      "Bandpass at CODE = 61 for each BW setting, tt, extracted cccii",
                      args.out / "bandpass_bw.png")
    if args.trajectory:
        trajectory_plot(args.trajectory, args.out / "calibration.png")
    if args.thd:
        thd_plot(args.thd, args.out / "thd_model.png")
    if args.supply:
        supply_plot(args.supply, args.out / "supply_rejection.png")


if __name__ == "__main__":
    main()
