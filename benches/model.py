#!/usr/bin/env python3
"""Verilog-A model fitted at the corner and calibrated with the logic, against the transistor core calibrated by replay."""
import argparse
import csv
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import measure
import mismatch
import modelfit
import modelrun
from benchrun import ROOT, BenchError

FO_HZ = 2.0e6
LOW_HZ = 1e3
CELL_CURRENTS = [0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 6e-6, 8e-6, 12e-6, 20e-6, 40e-6]
# The laws are fitted over the span of c1 to c4 over code and BW. c5 at 20 uA takes their extrapolation,
# because ss_cold bends above 12 uA and c5 only loads n1 through its Y terminal.
FIT_RANGE = (0.5e-6, 12e-6)
# DC X current, as a share of Io, at which the slope of the X conductance is read
SKEW_SHARE = 0.1
# (code, BW, half step); the first five are the codes at which the code law is judged
DAC_CASES = [(0, 1, 0), (32, 1, 0), (64, 1, 0), (96, 1, 0), (127, 1, 0), (64, 1, 1), (64, 0, 0), (64, 2, 0), (64, 3, 0)]
DAC_OUTPUTS = ["io1", "io2", "io3", "io4", "ib_c5", "ib_in"]
BIAS_NODES = ["vref", "vcn", "vcp", "vload"]
# AC runs of the cell: the source driven, then the responses read as (name, source whose current is read)
CELL_RUNS = [("vx", [("yx", "vx"), ("zx", "vz"), ("yyx", "vy")]),
             ("vy", [("yy", "vy"), ("xy", "vx")]),
             ("vz", [("zz", "vz")])]


def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\""


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run} run printed no " + ", ".join(missing))
    return [values[name] for name in names]


def dac_deck(settings):
    """Bias and dac as in the core, the code through level shifters, every sink into the io pin of its cell."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    bit = lambda name, k: f"{{vddd*(floor({name}/{2 ** k}) - 2*floor({name}/{2 ** (k + 1)}))}}"
    shifters = "\n".join(f"Xcode{k} code{k} 0 logicdrive level={bit('code', k)}\nXup{k} code{k} c{k} cb{k} vddd vdda 0 lsup"
                         for k in range(7))
    cells = "\n".join(f"V{name} {name} {name}_pin 0\nXcell_{name} vref x_{name} zhold {name}_pin vcn vcp vdda 0 cccii"
                      for name in DAC_OUTPUTS)
    runs = []
    for index, (code, bw, half) in enumerate(DAC_CASES):
        runs += [f"\nalterparam code = {code}\nalterparam bw = {bw}\nalterparam half = {half}\nreset\nop"]
        runs += [echo(f"{name}{index}", f"v({name})") for name in ["hold"] + BIAS_NODES]
        runs += [echo(f"{name}_{index}", f"-i(v{name})") for name in DAC_OUTPUTS]
    return benchrun.preamble(settings, "aurtune model bench, bias and dac", parents=False) + f"""
.include $ROOT/benches/fixture.spice
.param code=64 bw=1 half=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias from the reference pin, the sinks of the detector, tone and highpass into a fixed load
Xiref iref 0 irefsource
Xbias iref vref vdump vload vcn vcp ib_dac ib_in ib_c5 ib_tone ib_det ib_block hold vdda 0 bias
Vsinks sinks 0 {vdd - 1.0}
Vtone sinks ib_tone 0
Vdet sinks ib_det 0
Vblock sinks ib_block 0

* code, bandwidth and done through the level shifters
{shifters}
Xbw0 bw0 0 logicdrive level={bit('bw', 0)}
Xupbw0 bw0 bwh0 bwb0 vddd vdda 0 lsup
Xbw1 bw1 0 logicdrive level={bit('bw', 1)}
Xupbw1 bw1 bwh1 bwb1 vddd vdda 0 lsup
Xdone done 0 logicdrive level={{vddd*half}}
Xupdone done doneh doneb vddd vdda 0 lsup
Xdac ib_dac c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 bwh0 bwh1 bwb0 bwb1 doneh doneb io1 io2 io3 io4 vdda 0 dac

* every sink into the io pin of its cell, z held at vref
Ezhold zhold 0 vref 0 1
{cells}

.options method=gear rshunt=1e11
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def dac_runs(settings, folder):
    """Sink currents and bias nodes for each of DAC_CASES."""
    values = benchrun.figures(benchrun.run_ngspice(dac_deck(settings), folder, "dac"))
    rows = []
    for index, case in enumerate(DAC_CASES):
        names = ["hold"] + BIAS_NODES
        levels = need(values, [f"{name}{index}" for name in names], "dac")
        currents = need(values, [f"{name}_{index}" for name in DAC_OUTPUTS], "dac")
        # a start-up hold still on would leave the kick current in the dac
        if levels[0] > settings["vdd"] / 2:
            raise BenchError(f"bias start-up hold is high in the dac run {case}")
        rows.append(dict(zip(names, levels), **dict(zip(DAC_OUTPUTS, currents)), case=case))
    return rows


def dac_parameters(rows):
    """The code law part of the model card, the bias nodes at code 64 and the code law's miss in LSB by code."""
    law = [row for row in rows if row["case"][1:] == (1, 0)]
    unit, misses = modelfit.code_law([row["case"][0] for row in law], [row["io1"] for row in law])
    middle = next(row for row in law if row["case"][0] == 64)
    half = next(row for row in rows if row["case"] == (64, 1, 1))
    trims = [row for row in rows if row["case"][0] == 64 and row["case"][2] == 0]
    params = {
        "iu1": unit,
        "halfstep": (half["io1"] - middle["io1"]) / unit,
        "ratio2": sum(row["io2"] / row["io1"] for row in law) / len(law),
        "ratio3": sum(row["io3"] / row["io1"] for row in law) / len(law),
        "ratio4": modelfit.bandwidth_ratio([row["case"][1] for row in trims], [row["io4"] / row["io1"] for row in trims]),
        "io5": middle["ib_c5"],
        "io_in": middle["ib_in"],
        "vref": middle["vref"],
    }
    misses = dict(zip([row["case"][0] for row in law], misses))
    return params, {name: middle[name] for name in BIAS_NODES}, misses


def cell_deck(settings, bias, currents):
    """The cccii at each Io: DC currents, X conductance with DC X current, then X, Y and Z driven in turn."""
    runs = []
    for index, current in enumerate(currents):
        runs += [f"\n* Io = {current:.3g} A\nalterparam io_bias = {current:.6g}\nreset\nop"]
        runs += [echo(f"iy_dc{index}", "-i(vy)"), echo(f"iz_dc{index}", "-i(vz)")]
        for sign, label in [(1, "plus"), (-1, "minus")]:
            runs += [f"alter @ixdc[dc] = {-sign * SKEW_SHARE * current:.6g}\nalter @vx[acmag] = 1",
                     f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", echo(f"gx_{label}{index}", "real(-i(vx))")]
        runs += ["alter @ixdc[dc] = 0"]
        for driven, reads in CELL_RUNS:
            runs += [f"alter @{source}[acmag] = {int(source == driven)}" for source in ["vx", "vy", "vz"]]
            runs += [f"ac lin 3 {LOW_HZ:g} {FO_HZ:g}"]
            runs += [echo(f"{name}_{label}_{part[:2]}{index}", f"{part}(-i({source})[{point}])")
                     for name, source in reads for point, label in [(0, "lo"), (2, "fo")] for part in ["real", "imag"]]
    return benchrun.preamble(settings, "aurtune model bench, cccii terminals", parents=False) + f"""
.param io_bias=2u
Vdda vdda 0 {settings['vdd']}

* vref, vcn and vcp at the bias block's operating point in the dac run
* The bias block itself is left out: with its sinks on bench sources its start-up hold stays on, and
* vref then sits 27 mV low (tt), which moved Rx*Io by 0.3%.
Vref vref 0 {bias['vref']:.6g}
Vvcn vcn 0 {bias['vcn']:.6g}
Vvcp vcp 0 {bias['vcp']:.6g}

* cell under test, io sunk by the bench
Xdut y x z io vcn vcp vdda 0 cccii
Iio io 0 {{io_bias}}

* y and z at vref, x free at DC and held or driven in AC through 1 F, a DC current into x
Vy y vref dc 0 ac 0
Vz z vref dc 0 ac 0
Cx x xdrive 1
Vx xdrive 0 dc 0 ac 0
Ixdc x 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def x_capacitance(settings):
    """Grounded capacitance on the cccii's X in the netlist under test, mostly the loop pair's well."""
    try:
        text = Path(settings["netlist"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    return modelfit.node_capacitance(text, "cccii", "x")


def cell_runs(settings, bias, folder, cx):
    """The model's quantities of the cccii at each of CELL_CURRENTS."""
    values = benchrun.figures(benchrun.run_ngspice(cell_deck(settings, bias, CELL_CURRENTS), folder, "cell"))
    quantities = []
    for index, current in enumerate(CELL_CURRENTS):
        response = {"lo": {}, "fo": {}}
        for _, reads in CELL_RUNS:
            for name, _ in reads:
                for label in response:
                    real, imaginary = need(values, [f"{name}_{label}_{part}{index}" for part in ["re", "im"]], "cell")
                    response[label][name] = complex(real, imaginary)
        dc = dict(zip(["iy", "iz", "plus", "minus"],
                      need(values, [f"{name}{index}" for name in ["iy_dc", "iz_dc", "gx_plus", "gx_minus"]], "cell")))
        quantities.append(modelfit.cell_quantities(current, response["lo"], response["fo"], FO_HZ, dict(dc, share=SKEW_SHARE),
                                                   cx))
    return quantities


def capacitor_deck(settings, units):
    lines = [f"V{index} t{index} 0 dc 1.4 ac 1\nX{index} t{index} 0 cap_cmim w={width:.6g} l={length:.6g}"
             for index, (_, width, length) in enumerate(units)]
    echoes = [echo(f"c{index}", f"imag(-i(v{index})) / (2 * pi * {FO_HZ:g})") for index in range(len(units))]
    return benchrun.preamble(settings, "aurtune model bench, filter capacitors", parents=False) + f"""
{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 {FO_HZ:g} {FO_HZ:g}
{chr(10).join(echoes)}
.endc
.end
"""


def capacitor_runs(settings, folder):
    """Node capacitance of the biquad: its cap_cmim units in AC at the corner, plus its wire loads."""
    units, fixed = modelfit.subcircuit_capacitors((ROOT / "cells" / "biquad.spice").read_text(), "biquad")
    flat = [(node, unit) for node in sorted(units) for unit in units[node]]
    values = benchrun.figures(benchrun.run_ngspice(capacitor_deck(settings, [unit for _, unit in flat]), folder, "caps"))
    measured = need(values, [f"c{index}" for index in range(len(flat))], "capacitor")
    totals = dict(fixed)
    for (node, _), value in zip(flat, measured):
        totals[node] = totals.get(node, 0.0) + value
    missing = [node for node in ["n1", "n2", "n3", "nx"] if node not in totals]
    if missing:
        raise BenchError("biquad has no capacitance on " + ", ".join(missing))
    return {"cap1": totals["n1"], "cap2": totals["n2"], "cap3": totals["n3"], "cnx": totals["nx"]}


# detector run: the auto-zero high from 20 to 220 ns, a 1 mV step into rcal at each of STEPS_NS, the
# first read at the preamp output while the store tracks, the second at the latch input once it holds
STEPS_NS = (100.0, 330.0)
WINDOWS_NS = ((100.0, 215.0), (330.0, 560.0))
STEP_UA = 0.1
EDGE_NS = 0.2


def detector_deck(settings, bias):
    """The auto-zero path of the core into the detector, and the detector's response to steps into rcal."""
    vdd, vddd = settings["vdd"], settings["vddd"]
    (first, second), step = STEPS_NS, STEP_UA
    return benchrun.preamble(settings, "aurtune model bench, detector", parents=False) + f"""
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic edge with 200 ps transitions through 1 kOhm, as the logic drives the core
Vaz azsource 0 pulse(0 {vddd} 20n 200p 200p 200n 1u)
Raz azsource az 1k
Xupaz az azh azb vddd vdda 0 lsup
Xdelayaz azh az_late vdda 0 delay

* detector in calibration mode, strobe held low
Xupstrobe 0 strobeh strobeb vddd vdda 0 lsup
Xdelaystrobe strobeh strobe_late vdda 0 delay
Xdetector rcal vload az_late strobe_late vdda 0 ib_det sign_high vdda 0 detector
Rcal rcal vload 10k
Vload vload 0 {bias['vload']:.6g}
Idet ib_det 0 10u
Cw_sign sign_high 0 10f

* steps into rcal, {step * 10:g} mV each across Rcal
Istep 0 rcal pwl(0 0 {first}n 0 {first + EDGE_NS}n {step}u {second}n {step}u {second + EDGE_NS}n {2 * step}u)

.options method=gear
.control
set num_threads=1
set wr_singlescale
save azh az_late xdetector.prea xdetector.preb xdetector.lata xdetector.latb
tran 100p {WINDOWS_NS[1][1] + 10}n
meas tran rise_in when v(azh)={vdd / 2} rise=1
meas tran rise_out when v(az_late)={vdd / 2} rise=1
meas tran fall_in when v(azh)={vdd / 2} fall=1
meas tran fall_out when v(az_late)={vdd / 2} fall=1
{echo("rise_ns", "(rise_out - rise_in) * 1e9")}
{echo("fall_ns", "(fall_out - fall_in) * 1e9")}
{echo("az_open_ns", "fall_out * 1e9")}
wrdata steps.txt v(xdetector.prea)-v(xdetector.preb) v(xdetector.lata)-v(xdetector.latb)
.endc
.end
"""


def detector_run(settings, bias, folder):
    """Delays of the delay cell, the sample instants, and the detector's lags into the store and the latch."""
    values = benchrun.figures(benchrun.run_ngspice(detector_deck(settings, bias), folder, "detector"))
    rise, fall, opened = need(values, ["rise_ns", "fall_ns", "az_open_ns"], "detector")
    if not (0 < rise < 50 and 0 < fall < 50):
        raise BenchError(f"detector run read delays of {rise} ns and {fall} ns")
    if not WINDOWS_NS[0][1] < opened < WINDOWS_NS[1][0] - 50:
        raise BenchError(f"the store opened at {opened:.1f} ns, outside the gap between the step windows")
    data = measure.read_columns(folder / "steps.txt", 3)
    time = data[:, 0]
    lags = []
    for (start, stop), column in zip(WINDOWS_NS, (1, 2)):
        lag = modelfit.step_lag(time, data[:, column], start * 1e-9, stop * 1e-9, EDGE_NS * 1e-9)
        if not 0 < lag < 100e-9:
            raise BenchError(f"detector lag of {lag * 1e9:.2f} ns from {start:g} ns")
        lags.append(lag * 1e9)
    return rise, fall, lags[0], lags[1]


def write_quantities(path, quantities):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["io_a"] + list(quantities[0]))
        for current, entry in zip(CELL_CURRENTS, quantities):
            writer.writerow([f"{current:.4g}"] + [f"{value:.6g}" for value in entry.values()])


def transistor_calibration(settings, folder):
    """The nominal core calibrated by the mismatch bench's replay: code, fractional lock, detector offset and hysteresis."""
    predicted, _ = mismatch.ac_search(settings, 0.0, folder / "ac")
    offset, hysteresis, line = mismatch.detector_offset(settings, predicted, folder / "offset")
    (code, fraction), _, _, _ = mismatch.replayed_lock(settings, predicted, offset, line, folder)
    return code, fraction, offset, hysteresis


def print_law(misses):
    for tried, miss in misses.items():
        print(f"code_law_error_{tried}_lsb = {miss:.4f}")
    print(f"code_law_error_lsb = {max(abs(miss) for miss in misses.values()):.4f}")


def run_law():
    """The dac run and the code law's miss by code, without the rest of the bench."""
    settings = benchrun.corner()
    _, _, misses = dac_parameters(dac_runs(settings, settings["dir"] / "dac"))
    print_law(misses)


def run():
    settings = benchrun.corner()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("not set: SIGNOFF_TEMP")
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = settings["dir"]

    # block runs and the fit
    dac, bias, misses = dac_parameters(dac_runs(settings, folder / "dac"))
    cx = x_capacitance(settings)
    quantities = cell_runs(settings, bias, folder / "cell", cx)
    write_quantities(folder / "cell" / "quantities.csv", quantities)
    fitted = [(current, entry) for current, entry in zip(CELL_CURRENTS, quantities) if FIT_RANGE[0] <= current <= FIT_RANGE[1]]
    cell = modelfit.cell_parameters([current for current, _ in fitted], [entry for _, entry in fitted])
    params = dict(dac, **cell, **capacitor_runs(settings, folder / "caps"), cx=cx, tfit=temp)
    rise_ns, fall_ns, store_lag_ns, compare_lag_ns = detector_run(settings, bias, folder / "detector")
    detector = {"delay_ns": rise_ns, "fall_ns": fall_ns, "store_lag_ns": store_lag_ns, "compare_lag_ns": compare_lag_ns}
    # kept for the long records (make records), which run on this corner's fit
    (folder / "params.json").write_text(json.dumps(dict(params=params, **detector), indent=1, sort_keys=True))

    # model calibrated by the logic
    code, cal_time = modelrun.calibrate(params, settings["vddd"], folder / "model_cal", temp=temp, **detector)
    fo_model, q_model = modelrun.bandpass(params, settings["vddd"], code, folder / "model_ac", temp=temp)

    # transistors calibrated by the replay, and at the model's code
    found, fraction, offset, hysteresis = transistor_calibration(settings, folder / "replay")
    fo_transistor, q_transistor = benchrun.bandpass(settings, found, 0.0, folder / "transistor_ac")
    fo_fixed, q_fixed = (fo_transistor, q_transistor) if found == code else \
        benchrun.bandpass(settings, code, 0.0, folder / "transistor_model_code_ac")

    print_law(misses)
    print(f"sample_delay_ns = {rise_ns:.4f}")
    print(f"sample_fall_ns = {fall_ns:.4f}")
    print(f"store_lag_ns = {store_lag_ns:.4f}")
    print(f"compare_lag_ns = {compare_lag_ns:.4f}")
    print(f"model_code = {code}")
    print(f"model_cal_time_us = {cal_time:.4f}")
    print(f"transistor_code = {found}")
    print(f"transistor_lock_code = {found + fraction:.3f}")
    print(f"transistor_detector_offset_uv = {offset * 1e6:.2f}")
    print(f"transistor_detector_hysteresis_uv = {hysteresis * 1e6:.2f}")
    print(f"fo_model_mhz = {fo_model / 1e6:.5f}")
    print(f"fo_transistor_mhz = {fo_transistor / 1e6:.5f}")
    print(f"fo_transistor_model_code_mhz = {fo_fixed / 1e6:.5f}")
    print(f"q_model = {q_model:.4f}")
    print(f"q_transistor = {q_transistor:.4f}")
    print(f"q_transistor_model_code = {q_fixed:.4f}")
    print(f"fo_fixed_code_agreement_pct = {100 * (fo_model / fo_fixed - 1):.4f}")
    print(f"fo_agreement_pct = {100 * (fo_model / fo_transistor - 1):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # the code law row has a bench of its own, so that its fault reruns only the dac run
    parser.add_argument("--law", action="store_true", help="only the dac run and the code law's miss")
    try:
        if parser.parse_args().law:
            run_law()
        else:
            run()
    except modelfit.FitError as error:
        raise BenchError(f"fit: {error}")


if __name__ == "__main__":
    benchrun.run_bench(main)
