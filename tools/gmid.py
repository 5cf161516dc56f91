#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_hv devices at tt and 27 C, written as CSV."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.45, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 1.0
VDS_STEP = 0.1
DEVICES = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": -1.0}


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        sys.exit(f"gmid: no models under {path}")
    return path


def deck(device, sign, length, models, out):
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    return f"""gm/ID sweep {device} L={length}u
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
Vd d 0 {sign * VDS}
Vg g 0 0
XM d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u
.control
set num_threads=1
set wr_singlescale
dc Vg 0 {sign * 2.0} {sign * 0.01}
wrdata {out}.a i(Vd)
alter Vd {sign * (VDS + VDS_STEP)}
dc Vg 0 {sign * 2.0} {sign * 0.01}
wrdata {out}.b i(Vd)
.endc
.end
"""


def sweep(device, sign, length, models, work):
    out = work / f"{device}_{length}"
    path = work / f"{device}_{length}.sp"
    path.write_text(deck(device, sign, length, models, out))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work, env=env)
    if run.returncode != 0:
        sys.exit(f"gmid: ngspice failed on {path}\n{run.stderr[-2000:]}")
    first = np.loadtxt(f"{out}.a")
    second = np.loadtxt(f"{out}.b")
    vgs = np.abs(first[:, 0])
    current = np.abs(first[:, 1])
    current_high = np.abs(second[:, 1])
    gm = np.gradient(current, vgs)
    gds = (current_high - current) / VDS_STEP
    keep = current > 1e-12
    return np.column_stack([
        np.full(keep.sum(), length), vgs[keep], current[keep] / WIDTH_UM,
        gm[keep] / current[keep], gds[keep] / current[keep],
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    models = models_dir()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        shutil.copy(models.parent / ".spiceinit", work / ".spiceinit")
        for device, sign in DEVICES.items():
            rows = np.vstack([sweep(device, sign, length, models, work) for length in LENGTHS_UM])
            header = "l_um,vgs,id_per_w_a_um,gm_id,gds_id"
            np.savetxt(out / f"{device}.csv", rows, delimiter=",", header=header, comments="", fmt="%.6g")
            print(f"gmid: {out / (device + '.csv')} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
