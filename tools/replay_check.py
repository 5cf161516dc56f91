#!/usr/bin/env python3
"""Whole calibration transient against the mismatch replay, on the samples of a sign-off run."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import benchrun

BENCHES = {"whole": "benches/whole.py", "replay": "benches/mismatch.py"}
CENTRES = ["fo_error_m2ua_pct", "fo_error_p0ua_pct", "fo_error_p2ua_pct"]


def header_params(path):
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M))
    missing = [name for name in ("vdd", "vddd") if name not in params]
    if missing:
        raise benchrun.BenchError(f"{path} sets no {', '.join(missing)}")
    return params


def read_figures(text, bench, where):
    values = benchrun.figures(text)
    missing = [name for name in ["code", "fo_error_pct"] + CENTRES if name not in values]
    if missing:
        return None, f"{bench} in {where} printed no {', '.join(missing)}"
    return values, None


def run_bench(sample, bench, source, out, rerun):
    """One bench by hand on a sample's header and cells; its figures, or the reason it failed.

    Without rerun the replay's figures are read from the sign-off run that made the sample.
    """
    header, cells = source / "header.spice", source / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            return None, f"no {path}"
    if bench == "replay" and not rerun:
        log = source / "command.log"
        if not log.is_file():
            return None, f"no {log}"
        return read_figures(log.read_text(errors="replace"), bench, log)
    params = header_params(header)
    folder = out / f"sample_{sample}" / bench
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(cells.resolve()),
               SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=params["vdd"], SIGNOFF_VDDD=params["vddd"],
               SIGNOFF_CORNER="tt")
    with open(folder / "bench.log", "w") as log:
        run = subprocess.run([sys.executable, BENCHES[bench]], cwd=benchrun.ROOT, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / "bench.log").read_text(errors="replace")
    if run.returncode != 0:
        return None, f"{bench} exited {run.returncode}, see {folder / 'bench.log'}"
    return read_figures(text, bench, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, nargs="+", required=True)
    parser.add_argument("--source", type=Path, required=True,
                        help="folder holding tt_sample_N with header.spice and cells.spice")
    parser.add_argument("--out", type=Path, default=benchrun.ROOT / "build" / "replay_check")
    parser.add_argument("--rerun", action="store_true", help="run the replay again instead of reading its log")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()

    jobs = [(sample, bench) for sample in args.samples for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_bench(job[0], job[1], args.source / f"tt_sample_{job[0]}",
                                                                args.out, args.rerun), jobs)))

    print(f"{'sample':>6} {'whole code':>10} {'replay code':>11} {'whole fo %':>10} {'replay fo %':>11}"
          f" {'whole -2/0/+2 uA %':>24} {'replay -2/0/+2 uA %':>24}  result")
    failed = 0
    for sample in args.samples:
        whole, whole_error = results[(sample, "whole")]
        ours, replay_error = results[(sample, "replay")]
        if whole_error or replay_error:
            failed += 1
            print(f"{sample:>6}  failed: {'; '.join(error for error in (whole_error, replay_error) if error)}")
            continue
        spread = lambda values: "/".join(f"{values[name]:.2f}" for name in CENTRES)
        difference = int(ours["code"] - whole["code"])
        result = "same code" if difference == 0 else f"miss, replay {difference:+d} codes"
        print(f"{sample:>6} {whole['code']:>10.0f} {ours['code']:>11.0f} {whole['fo_error_pct']:>10.2f}"
              f" {ours['fo_error_pct']:>11.2f} {spread(whole):>24} {spread(ours):>24}  {result}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
