#!/usr/bin/env python3
"""Supply rejection of the core at the code that centres fo, in run mode and in the calibration state.

psrr_ua_per_v is the bandpass current per volt of VDDA over the bandpass current gain, both at
2.00 MHz, so it is the input current that would give the same output. cal_state_pct_per_v is the
VDDA ripple seen across the detector's input pair (rcal against vload) in the calibration state,
over that pair's change per % of fo for the calibration tone, so it is the apparent shift of fo
per volt of ripple. It takes the worst phase between ripple and tone, because the two are not
locked and only their magnitudes are compared.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure
from benchrun import CODE_BITS, ROOT, BenchError

AVERAGE_UA = 2.0
CODE_EXPONENT = 0.89
CENTRE = measure.TARGET_HZ
# nine points 0.25% apart, centred on 2.00 MHz, for the figures, the detector slope and the spot noise
SPAN = "lin 9 1.98meg 2.02meg"
POINTS = f"ac {SPAN}"
SWEEP = "ac dec 10 100k 10meg"
BP = "i(v.xbp.vsense)"
PAIR = "v(xcore.rcal)-v(xcore.vload)"
# the load's sense resistor in series with its sense source (benches/fixture.spice, outload)
SENSE_OHM = 100

# every VDDA instance of the core and of the biquad, by the start of its name
BLOCKS = [("xbias", "bias"), ("xup", "lsup"), ("xdac", "dac"), ("xinput", "input"), ("xhighpass", "highpass"),
          ("xsteer", "steer"), ("xtone", "caltone"), ("xdelay", "delay"), ("xdetector", "detector")]
FILTER_CELLS = ["c1", "c2", "c3", "c4", "c5"]


def centring_code(settings, folder):
    """The code whose run-mode fo lies nearest 2.00 MHz, stepping on fo ~ (64.5 + code)^0.89 from 64."""
    tried = {}
    code = 64
    while code not in tried and len(tried) < 4:
        fo, _ = benchrun.bandpass(settings, code, AVERAGE_UA, folder / f"code_{code}")
        tried[code] = fo
        estimate = (64.5 + code) * (CENTRE / fo) ** (1 / CODE_EXPONENT) - 64.5
        code = int(np.clip(round(estimate), 0, 127))
    best = min(tried, key=lambda trial: abs(tried[trial] - CENTRE))
    return best, tried[best]


def core_deck(settings, code, calibrating, title, control, paths=None):
    """The core with static logic levels and every AC source at zero; the control block sets one at a time.

    Run mode is done high and cal low. The calibration state is cal high and done low, with the tone
    switch held low so the tone source sinks its 1.5 uA into n1 throughout.
    """
    vddd = settings["vddd"]
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(7)}
    levels.update(bw0=1, bw1=0, tone=0, az=0, strobe=0, cal=int(calibrating), done=int(not calibrating))
    # High pins are driven from vddd itself, as a gate of the logic would drive them, so VDDD ripple reaches them.
    drives = "\n".join(f"X{pin} {pin} {'vddd' if level else '0'} logicdrive level=0" for pin, level in levels.items())
    if paths:
        include = f".include {paths['file']}"
        ports = " ".join(paths["nets"])
        core = f"Xcore iin lp bp hp iref {' '.join(CODE_BITS)} bw0 bw1 tone az strobe cal done sign {ports} vddd 0 core_paths"
        sources = "\n".join(f"V{net} {net} vdda dc 0 ac 0" for net in paths["nets"])
    else:
        include, sources = "", ""
        core = f"Xcore iin lp bp hp iref {' '.join(CODE_BITS)} bw0 bw1 tone az strobe cal done sign vdda vddd 0 core"
    return benchrun.preamble(settings, title) + f"""{include}
{core}

* supplies
Vdda vdda 0 dc {settings['vdd']} ac 0
Vddd vddd 0 dc {vddd} ac 0
{sources}

* pins
Xiref iref 0 irefsource
Xlp lp 0 outload
Xbp bp 0 outload
Xhp hp 0 outload

* the fixture's photodiode, with its AC set by the control block
Ipd iin 0 dc {AVERAGE_UA}u ac 0
Cpd iin 0 2p
Rpd iin 0 10meg

* probe current into n1 for the detector's slope
Iprobe 0 xcore.n1 dc 0 ac 0

* logic outputs held
{drives}
""" + benchrun.control_block(control)


def one_source(source, name, signals, sweep=True):
    """Control lines that put 1 on one AC source, write the 2 MHz points and the sweep, and take it off."""
    lines = [f"alter {source} acmag=1", POINTS, f"wrdata {name}_points.txt {signals}"]
    if sweep:
        lines += [SWEEP, f"wrdata {name}_sweep.txt {signals}"]
    return "\n".join(lines + [f"alter {source} acmag=0"])


def complex_columns(path, count):
    data = measure.read_columns(path, 1 + 2 * count)
    return data[:, 0], [data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column] for column in range(count)]


def split_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def uses_vdda(line):
    code = line.split(";")[0]
    return any(token.lower() == "vdda" for token in code.split()[1:] if "=" not in token)


def split_subckt(text, name, assign):
    """A copy of the one subcircuit in text, named NAME_paths, with vdda replaced element by element.

    assign gives an element's nets and, for a parent instance whose vdda is split further, the name
    of the split child. The vdda port is replaced in place by the list of every net handed out.
    """
    out, nets, header = [], [], None
    for line in split_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        first = tokens[0].lower()
        if first == ".subckt":
            if header or tokens[1].lower() != name:
                raise BenchError(f"expected one .subckt {name}, found {line[:60]}")
            header = tokens
            continue
        if first == ".ends":
            out.append(f".ends {name}_paths")
            continue
        if uses_vdda(line):
            own, child = assign(first)
            nets += [net for net in own if net not in nets]
            code, mark, comment = line.partition(";")
            tokens = code.split()
            nodes = [index for index, token in enumerate(tokens[1:], 1) if "=" not in token]
            for index in nodes[:-1] if first.startswith("x") else nodes:
                if tokens[index].lower() == "vdda":
                    tokens[index] = " ".join(own)
            if child:
                tokens[nodes[-1]] = f"{child}_paths"
            line = " ".join(tokens) + (f" ;{comment}" if mark else "")
        out.append(line)
    if header is None:
        raise BenchError(f"no .subckt {name}")
    ports = [" ".join(nets) if port.lower() == "vdda" else port for port in header[2:]]
    if ports == header[2:]:
        raise BenchError(f"{name} has no vdda port")
    return "\n".join([" ".join([".subckt", f"{name}_paths"] + ports)] + out), nets


def block_nets(instance):
    group = next((group for prefix, group in BLOCKS if instance.startswith(prefix)), None)
    if group is None:
        raise BenchError(f"core instance {instance} on vdda has no path of its own")
    return [f"vdda_{group}"], None


def write_split(folder):
    """Copies of the core, the biquad and bias in the run folder with one VDDA net a block, and in
    bias one a device, and the block of each net."""
    def cell(instance):
        if instance[1:] not in FILTER_CELLS:
            raise BenchError(f"biquad instance {instance} on vdda has no path of its own")
        return [f"vdda_{instance[1:]}"], None

    biquad, cell_nets = split_subckt((ROOT / "cells/biquad.spice").read_text(), "biquad", cell)
    bias, device_nets = split_subckt((ROOT / "cells/bias.spice").read_text(), "bias",
                                     lambda device: ([f"vdda_bias_{device.lstrip('x')}"], None))

    def block(instance):
        if instance == "xfilter":
            return cell_nets, "biquad"
        if instance == "xbias":
            return device_nets, "bias"
        return block_nets(instance)

    core, nets = split_subckt((ROOT / "cells/core.spice").read_text(), "core", block)
    path = folder / "paths.spice"
    path.write_text("* core, biquad and bias with vdda split, written by benches/psrr.py\n"
                    + "\n\n".join([biquad, bias, core]) + "\n")
    blocks = {net: "bias" if net in device_nets else net[5:] for net in nets}
    return {"file": path, "nets": nets, "blocks": blocks}


def paths_run(settings, code, folder, gain, slope):
    """Each block's own VDDA ripple, and each bias device's, in run mode and in the calibration state."""
    paths = write_split(folder)
    nets = paths["nets"]
    for calibrating, name, signal in [(False, "run", BP), (True, "cal", PAIR)]:
        control = "\n".join([one_source("vdda", "total", signal, sweep=False)]
                            + [one_source(f"v{net}", net, signal, sweep=False) for net in nets])
        title = f"aurtune VDDA paths, {'calibration state' if calibrating else 'run mode'}, code {code}"
        run = folder / f"paths_{name}"
        benchrun.run_ngspice(core_deck(settings, code, calibrating, title, control, paths), run, "paths")
        total = at_centre(run / "total_points.txt")
        parts = {net: at_centre(run / f"{net}_points.txt") for net in nets}
        residue = abs(sum(parts.values()) - total) / abs(total)
        if residue > 0.01:
            raise BenchError(f"{name}: the paths add up to {100 * residue:.2f}% off the whole VDDA")
        print(f"paths_{name}_residue_pct = {100 * residue:.4f}")

        figure = (lambda part: measure.shift_pct_per_v(part, slope)) if calibrating else \
            (lambda part: measure.psrr_ua_per_v(part, gain))
        unit = "cal_pct_per_v" if calibrating else "ua_per_v"
        blocks = {}
        for net, part in parts.items():
            blocks[paths["blocks"][net]] = blocks.get(paths["blocks"][net], 0) + part
        for block, part in blocks.items():
            print(f"path_{block}_{unit} = {figure(part):.4f}")
            print(f"path_{block}_{name}_share_pct = {100 * (part / total).real:.2f}")

        # bias devices above 1% of the whole, largest first
        devices = sorted((net for net in nets if paths["blocks"][net] == "bias" and abs(parts[net]) > 0.01 * abs(total)),
                         key=lambda net: -abs(parts[net]))
        for net in devices:
            print(f"path_{net[5:]}_{unit} = {figure(parts[net]):.4f}")
            print(f"path_{net[5:]}_{name}_share_pct = {100 * (parts[net] / total).real:.2f}")


def at_centre(path):
    freq, (signal,) = complex_columns(path, 1)
    return measure.at_frequency(freq, signal, CENTRE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", action="store_true", help="also split VDDA per block")
    args = parser.parse_args()
    settings = benchrun.corner()
    folder = settings["dir"]

    code, fo = centring_code(settings, folder / "search")
    print(f"code = {code}")
    print(f"centre_error_pct = {measure.error_pct(fo):.4f}")

    # run mode: VDDA, VDDD and the input, one at a time
    control = "\n".join([one_source("vdda", "vdda", f"{BP} v(xcore.vref) v(vdda)"),
                         one_source("vddd", "vddd", BP), one_source("ipd", "gain", BP)])
    benchrun.run_ngspice(core_deck(settings, code, False, f"aurtune supply rejection in run mode, code {code}",
                                   control), folder / "run", "run")

    # calibration state: VDDA, then the probe current into n1
    control = "\n".join([one_source("vdda", "vdda", PAIR), one_source("iprobe", "probe", PAIR, sweep=False)])
    benchrun.run_ngspice(core_deck(settings, code, True, f"aurtune supply rejection in calibration, code {code}",
                                   control), folder / "cal", "cal")

    run, cal = folder / "run", folder / "cal"
    freq, (bp_vdda, vref, vdda) = complex_columns(run / "vdda_points.txt", 3)
    _, (bp_vddd,) = complex_columns(run / "vddd_points.txt", 1)
    _, (gain,) = complex_columns(run / "gain_points.txt", 1)
    _, (pair_vdda,) = complex_columns(cal / "vdda_points.txt", 1)
    probe_freq, (probe,) = complex_columns(cal / "probe_points.txt", 1)

    point = lambda signal: measure.at_frequency(freq, signal, CENTRE)
    slope = measure.slope_per_pct(probe_freq, probe)
    vref_share = 100 * abs(point(vref)) / abs(point(vdda))
    print(f"psrr_ua_per_v = {measure.psrr_ua_per_v(point(bp_vdda), point(gain)):.4f}")
    print(f"vref_share_pct = {vref_share:.4f}")
    print(f"vddd_ua_per_v = {measure.psrr_ua_per_v(point(bp_vddd), point(gain)):.4g}")
    print(f"detector_slope_uv_per_pct = {abs(slope) * measure.TONE_FUNDAMENTAL_A * 1e6:.4f}")
    print(f"pair_uv_per_mv = {abs(point(pair_vdda)) * 1e3:.4f}")
    print(f"cal_state_pct_per_v = {measure.shift_pct_per_v(point(pair_vdda), slope):.4f}")

    sweep, (bp_vdda, _, _) = complex_columns(run / "vdda_sweep.txt", 3)
    columns = [sweep, measure.psrr_ua_per_v(bp_vdda, complex_columns(run / "gain_sweep.txt", 1)[1][0]),
               measure.psrr_ua_per_v(complex_columns(run / "vddd_sweep.txt", 1)[1][0],
                                     complex_columns(run / "gain_sweep.txt", 1)[1][0]),
               measure.shift_pct_per_v(complex_columns(cal / "vdda_sweep.txt", 1)[1][0], slope)]
    if any(len(column) != len(sweep) for column in columns):
        raise BenchError("sweeps of unequal length")
    with open(folder / "supply_rejection.csv", "w") as handle:
        handle.write("freq_hz,psrr_ua_per_v,vddd_ua_per_v,cal_state_pct_per_v\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")

    noise(settings, code, folder / "noise", point(gain))

    if args.paths:
        paths_run(settings, code, folder, point(gain), slope)


def noise(settings, code, folder, gain):
    """Input-referred noise of the run-mode core from .noise, an estimate: at 2.00 MHz, and over 100 kHz to 10 MHz.

    The output is the bandpass current through the load's 100 Ohm sense resistor. The band's total is
    referred to the input through the bandpass gain at 2.00 MHz and compared with the 0.5 uA peak tone.
    """
    output = "v(xbp.mid,xbp.sense)"
    for name, sweep in [("spot", SPAN), ("band", "dec 20 100k 10meg")]:
        control = f"""noise {output} ipd {sweep}
setplot noise1
wrdata {name}_spectrum.txt inoise_spectrum
setplot noise2
let output_total = onoise_total
echo "output_total = $&output_total"
"""
        text = benchrun.run_ngspice(core_deck(settings, code, False, f"aurtune run-mode noise, code {code}", control),
                                    folder, name)
        if name == "spot":
            freq, density = measure.read_columns(folder / "spot_spectrum.txt", 2).T
            print(f"input_noise_pa_rthz = {measure.at_frequency(freq, density, CENTRE) * 1e12:.4f}")
        else:
            values = benchrun.figures(text)
            if "output_total" not in values:
                raise BenchError("noise run printed no output_total")
            referred = measure.input_noise_a_rms(values["output_total"], SENSE_OHM, gain)
            print(f"input_noise_band_na_rms = {referred * 1e9:.4f}")
            print(f"tone_snr_db = {measure.tone_snr_db(0.5e-6, referred):.2f}")


if __name__ == "__main__":
    benchrun.run_bench(main)
