#!/usr/bin/env python3
"""Calibration logic through the kit's stock OpenROAD flow, then timed one corner at a time."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The power figure is the flow's own report_power at the slow corner (1.08 V, 125 C). No activity
# file is read, so OpenSTA's vectorless default holds: every input toggles 0.1 times a clock period
# with a duty of 0.5, propagated through the logic, and the clock runs at 8 MHz all the time.
POWER_CORNER = "slow"

# CTS leaves dummy loads (clkload*) on the clock tree whose outputs drive nothing, so they have no
# parasitics to annotate.
FLOATING_DRIVER = re.compile(r"clkload\d+/\w+$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} (no constrained path?)")
    return value


# report parsing

def parse_worst_slack(text):
    """Setup and hold worst slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in found:
            raise FlowError(f"worst slack {kind} reported twice")
        found[kind] = number(value, f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def parse_annotation(text):
    """Check that the SPEF covers every driver that has a load; returns the drivers left out."""
    total = re.search(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.MULTILINE)
    if not total or not partial or partial.start() < total.end():
        raise FlowError("parasitic annotation report not found")
    drivers = text[total.end():partial.start()].split()
    if len(drivers) != int(total.group(1)):
        raise FlowError(f"annotation report lists {len(drivers)} drivers, counts {total.group(1)}")
    if int(partial.group(1)) != 0:
        raise FlowError(f"{partial.group(1)} partially unannotated drivers")
    loaded = [driver for driver in drivers if not FLOATING_DRIVER.search(driver)]
    if loaded:
        raise FlowError(f"no parasitics on {', '.join(loaded[:5])}")
    return drivers


def parse_route_violations(text):
    """Violations left by the detailed router's last iteration."""
    end = text.rfind("Complete detail routing.")
    if end < 0:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", text[:end], re.MULTILINE)
    if not counts:
        raise FlowError("no violation count from the detailed router")
    value = counts[-1]
    if not value.isdigit():
        raise FlowError(f"violation count not an integer: {value!r}")
    return int(value)


def parse_antenna_violations(text):
    """Nets that break the antenna rule in the router's last check_antennas."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    if not counts:
        raise FlowError("no antenna check after detailed routing")
    value = counts[-1]
    if not value.isdigit():
        raise FlowError(f"antenna count not an integer: {value!r}")
    return int(value)


def parse_power(text, corner):
    """Total power (uW) of one corner's table in the flow's report_power section."""
    start = text.find("report_power")
    if start < 0:
        raise FlowError("no report_power section")
    section = text[start:]
    heading = re.search(rf"^Corner: {re.escape(corner)}\s*$", section, re.MULTILINE)
    if not heading:
        raise FlowError(f"no power table for corner {corner}")
    table = section[heading.end():]
    following = re.search(r"^Corner: |^={10,}", table, re.MULTILINE)
    if following:
        table = table[:following.start()]
    if "(Watts)" not in table:
        raise FlowError(f"power table for {corner} has no Watts heading")
    total = re.search(r"^Total((?:\s+\S+){5})\s*$", table, re.MULTILINE)
    if not total:
        raise FlowError(f"no Total row in the {corner} power table")
    fields = total.group(1).split()
    if not fields[4].endswith("%"):
        raise FlowError(f"unexpected Total row: {total.group(0).strip()}")
    return number(fields[3], f"{corner} total power") * 1e6


def parse_design_area(text):
    """Standard-cell area (um2) from the final report's 'Design area' line."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("no 'Design area' line in the final report")
    return number(found[-1][0], "design area")


def parse_die_area(text):
    """Die area (um2) from the final metrics."""
    found = re.findall(r'"finish__design__die__area": (\S+?),?\s*$', text, re.MULTILINE)
    if not found:
        raise FlowError("no finish__design__die__area in the final metrics")
    return number(found[-1], "die area")


# flow

def run_logged(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def read_report(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def run_flow(work):
    # ABC hangs on a long TMPDIR where TERM is unset or dumb, so its temporary files go to a short
    # folder under /tmp whatever the caller's environment.
    scratch = tempfile.mkdtemp(prefix="flow", dir="/tmp")
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR=scratch)
    # A caller's make -j must not reach the flow, which is held to two cores.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    try:
        run_logged(command, work / "make.log", work, env)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def time_corner(corner, results, sta_dir):
    library = FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    script = sta_dir / f"{corner}.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        f"read_db {results / '6_final.odb'}\n"
        f"read_sdc {results / '6_final.sdc'}\n"
        "set_propagated_clock [all_clocks]\n"
        f"read_spef {results / '6_final.spef'}\n"
        "set_timing_derate -early 0.95\n"
        "set_timing_derate -late 1.05\n"
        "report_parasitic_annotation -report_unannotated\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "report_checks -path_delay max -format full_clock_expanded -digits 4\n"
        "report_checks -path_delay min -format full_clock_expanded -digits 4\n"
    )
    log = sta_dir / f"{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, sta_dir)
    text = read_report(log)
    parse_annotation(text)
    return parse_worst_slack(text)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "orfs"
    sta_dir = out / "sta"

    # every run starts from nothing
    for folder in (work, sta_dir):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

    run_flow(work)

    subpath = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / subpath
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    setup = []
    hold = []
    for corner in LIBERTY:
        corner_setup, corner_hold = time_corner(corner, results, sta_dir)
        setup.append(corner_setup)
        hold.append(corner_hold)

    # DRT violations plus the nets that fail the antenna check after routing
    route_log = read_report(work / "logs" / subpath / "5_2_route.log")
    violations = parse_route_violations(route_log) + parse_antenna_violations(route_log)

    power = parse_power(read_report(work / "reports" / subpath / "6_finish.rpt"), POWER_CORNER)
    cell_area = parse_design_area(read_report(work / "logs" / subpath / "6_report.log"))
    die_area = parse_die_area(read_report(work / "logs" / subpath / "6_report.json"))

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {violations}")
    print(f"logic_power_uw = {power:.3f}")
    print(f"cell_area_um2 = {cell_area:.0f}")
    print(f"die_area_um2 = {die_area:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
