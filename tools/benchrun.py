"""Running the project's own ngspice decks from command benches."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "cal_top.so"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class BenchError(Exception):
    pass


def corner():
    """The sign-off tool's corner settings, from the environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["vddd"] = float(settings["vddd"])
    settings["dir"] = Path(settings["dir"])
    return settings


def preamble(settings, title, parents=True):
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    if parents:
        lines += [".include $ROOT/benches/fixture.spice", ".include $ROOT/cells/biquad.spice",
                  ".include $ROOT/cells/core.spice"]
    return "\n".join(lines + [""])


def inline(text):
    """Expand the project's own includes written as .include $ROOT/..., as the sign-off tool does for decks."""
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".include $root/"):
            path = ROOT / line.split("/", 1)[1].strip()
            if not path.is_file():
                raise BenchError(f"no {path}")
            out.append(inline(path.read_text()))
        else:
            out.append(line)
    return "\n".join(out)


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode; a failed run or an ngspice error is an exception."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    deck = folder / f"{name}.sp"
    deck.write_text(inline(deck_text))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    if run.returncode != 0:
        raise BenchError(f"ngspice exited {run.returncode} on {deck}; see {log}")
    for bad in ["Error:", "error:", "Simulation interrupted", "Timestep too small", "doAnalyses", "is not available"]:
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' on {deck}; see {log}")
    return text


def figures(text):
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value}")
    return values


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def bandpass(settings, code, average_ua, folder):
    """Centre and Q of the bandpass in run mode at one code, BW = 01, from an AC run."""
    import measure

    deck = preamble(settings, f"aurtune bandpass at code {code}, {average_ua} uA average", parents=False) + f"""
.param code={code} bw0=1 bw1=0
.include $ROOT/benches/runmode.spice
Xpd iin 0 photodiode average={average_ua}u

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
set wr_singlescale
* The sweep starts above the input highpass corner (62 to 174 kHz), where the bandpass alone rises.
ac dec 60 300k 100meg
wrdata ac.txt i(v.xbp.vsense)
.endc
.end
"""
    run_ngspice(deck, folder, "ac")
    data = measure.read_columns(folder / "ac.txt", 3)
    return measure.bandpass_centre(data[:, 0], data[:, 1] + 1j * data[:, 2])


def run_bench(main):
    """Run a bench's main; a bench or measurement error prints its reason and exits non-zero."""
    import measure

    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
