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


CODE_BITS = [f"code{bit}" for bit in range(7)]


def logic(vddd, release_us, bw=1, reset=None):
    """Clock, reset and BW pins through 50 Ohm, and the calibration logic through d_cosim into the core.

    reset, if given, is the reset source's pwl points in place of one release at release_us.
    """
    to_logic = "[bw1 bw0 sign rst_n clk]"
    from_logic = "[done cal strobe az tone half bwo1 bwo0 " + " ".join(reversed(CODE_BITS)) + "]"
    digital = lambda pins: "[" + " ".join("d" + pin for pin in pins.strip("[]").split()) + "]"
    outputs = from_logic.strip("[]").split()
    drivers = "\n".join(f"Rdrive_{pin} {pin}_drv {pin} 1k" for pin in outputs if pin != "half")
    return f"""
* clock, reset and bandwidth through 50 Ohm with 200 ps edges
Vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 62.3n 125n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl({reset or f"0 0 {release_us}u 0 {release_us + 0.0002}u {vddd}"})
Rrst rst_src rst_n 50
Vbw0 bw0_src 0 {vddd * (bw & 1)}
Rbw0 bw0_src bw0 50
Vbw1 bw1_src 0 {vddd * (bw >> 1 & 1)}
Rbw1 bw1_src bw1 50
Cpins clk 0 5f
Crst rst_n 0 5f

* logic through d_cosim, driving the core through 1 kOhm as a small gate would
Ain {to_logic} {digital(to_logic)} tologic
.model tologic adc_bridge in_low={vddd / 2} in_high={vddd / 2}
Alogic {digital(to_logic)} {digital(from_logic)} calctrl
.model calctrl d_cosim simulation="{COSIM}"
Aout {digital(from_logic)} [{' '.join(pin + '_drv' if pin != 'half' else 'half' for pin in outputs)}] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p
{drivers}
Rhalf half 0 1meg
"""


def control_block(control):
    """The options and control section that ends the core's static decks, around the analyses given."""
    return f"""
* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
"""


def held_core(settings, code, cal, average_ua):
    """The core with its supplies and pin loads, the logic's outputs held: BW = 01, tone, clocks and done low."""
    vddd = settings["vddd"]
    code_levels = "\n".join(f"Xcode{bit} code{bit} 0 logicdrive level={vddd * ((code >> bit) & 1)}"
                            for bit in range(7))
    return f"""
Xcore iin lp bp hp iref {' '.join(CODE_BITS)} bw0 bw1 tone az strobe cal done sign vdda vddd 0 core

* supplies
Vdda vdda 0 {settings['vdd']}
Vddd vddd 0 {vddd}

* pins
Xiref iref 0 irefsource
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload
Xpd iin 0 photodiode average={average_ua}u

* logic outputs held
{code_levels}
Xbw0 bw0 0 logicdrive level={vddd}
Xbw1 bw1 0 logicdrive level=0
Xtone tone 0 logicdrive level=0
Xaz az 0 logicdrive level=0
Xstrobe strobe 0 logicdrive level=0
Xcal cal 0 logicdrive level={vddd * cal}
Xdone done 0 logicdrive level=0
"""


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


def tone_record(fo, start, stop):
    """Transient lines that keep the bandpass output current from start to stop, 400 points a period."""
    return f"""set wr_singlescale
save v.xbp.vsense#branch
tran {1 / fo / 400} {stop} {start} {1 / fo / 400}
wrdata tone.txt v.xbp.vsense#branch"""


# The sweep starts above the input highpass corner (62 to 174 kHz), where the bandpass alone rises.
AC_SWEEP = """set wr_singlescale
ac dec 60 300k 100meg
wrdata ac.txt i(v.xbp.vsense)"""


def bandpass_from(folder):
    """Centre and Q from the ac.txt that AC_SWEEP wrote."""
    import measure

    data = measure.read_columns(folder / "ac.txt", 3)
    return measure.bandpass_centre(data[:, 0], data[:, 1] + 1j * data[:, 2])


def bandpass(settings, code, average_ua, folder, bw=1):
    """Centre and Q of the bandpass in run mode at one code and BW setting, from an AC run."""
    deck = preamble(settings, f"aurtune bandpass at code {code}, {average_ua} uA average", parents=False) + f"""
.param code={code} bw0={bw & 1} bw1={bw >> 1 & 1}
.include $ROOT/benches/runmode.spice
Xpd iin 0 photodiode average={average_ua}u

* 100 GOhm from every node to ground lets the operating point converge at -40 C and in some mismatch samples, at 14 pA of error
.options method=gear rshunt=1e11
.control
set num_threads=1
{AC_SWEEP}
.endc
.end
"""
    run_ngspice(deck, folder, "ac")
    return bandpass_from(folder)


def run_bench(main):
    """Run a bench's main; a bench or measurement error prints its reason and exits non-zero."""
    import measure

    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
