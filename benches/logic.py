#!/usr/bin/env python3
"""Calibration logic through d_cosim around the Verilog-A model, judged on its waveforms, and the Icarus reset test."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import benchrun
import modelrun
from benchrun import CODE_BITS, COSIM, ROOT, BenchError

VDDD = 1.2
TONE_HZ = 2.0e6
TOP_CODE = 127
BW_CAL = 1

# Reset is released 50 ns after a clock edge, so the first edge that the logic counts is never in doubt.
RELEASE_US = 2.05
AFTER_DONE_US = 1.6
CLOCK_US = 0.125

# where the half-step bandpass centre meets the tone, in codes: 16 spread over the range, both ends
# and three codes beyond each end
LOCKS = [-3.0, 0.0, 2.0, 10.2, 18.4, 26.6, 34.8, 43.0, 51.2, 59.4, 67.6, 75.8, 84.0, 92.2, 100.4, 108.6,
         116.8, 125.0, 127.0, 130.0]
# iu1 that puts the model's centre near code 62; each case corrects its own guess with one AC run
IU1_GUESS = 15.7e-9
GUESS_LOCK = 62.0

BW_PINS = [0b00, 0b10, 0b11]

# reset asserted again this many clocks after the release (80 ns after a clock edge) and held four clocks
RESETS = {"reset_msb": 6, "reset_search": 57, "reset_vote_first": 121, "reset_vote_second": 143}
RESET_CLOCKS = 4

OUTPUTS = CODE_BITS + ["bwo0", "bwo1", "half", "tone", "az", "strobe", "cal", "done"]
PINS = ["clk", "rst_n", "bw0", "bw1", "sign"]
TONE_CLOCKS = 4


class WaveformError(BenchError):
    pass


@dataclass(frozen=True)
class Timing:
    """Clock counts of the calibration, from the first clock edge after reset release."""
    trial: int = 16
    trials: int = 7
    vote: int = 20
    votes: int = 2
    first_code: int = 64

    @property
    def done(self):
        return self.trial * self.trials + self.vote * self.votes

    @property
    def boundaries(self):
        search = [self.trial * step for step in range(1, self.trials + 1)]
        end = self.trial * self.trials
        return search + [end + self.vote * step for step in range(1, self.votes + 1)]


# waveform access

def read_waveform(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = []
    for field in lines[0].split():
        match = re.fullmatch(r"v\((\w+)\)", field)
        if field == "time" and not names:
            names.append("time")
        elif match and names:
            names.append(match.group(1))
        else:
            raise WaveformError(f"{path}: header field '{field}' is not time or v(node)")
    if len(names) < 2 or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header names no nodes or repeats one")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if len(rows) < 8:
        raise WaveformError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    wave = {name: data[:, column] for column, name in enumerate(names)}
    wave["path"] = str(path)
    return wave


def column(wave, name):
    if name not in wave:
        raise WaveformError(f"{wave.get('path', 'waveform')} has no v({name})")
    return wave[name]


def crossings(wave, name, rising=True):
    """Times where a node crosses half of VDDD in one direction, interpolated."""
    time, value = wave["time"], column(wave, name)
    high = value > VDDD / 2
    index = np.nonzero((~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:]))[0]
    start, end = value[index], value[index + 1]
    return time[index] + (VDDD / 2 - start) / (end - start) * (time[index + 1] - time[index])


def levels(wave, name, times):
    """Logic levels of a node at given times; a node between 20% and 80% of VDDD is an error."""
    value = np.interp(times, wave["time"], column(wave, name))
    unclear = (value > 0.2 * VDDD) & (value < 0.8 * VDDD)
    if np.any(unclear):
        moment = np.asarray(times)[unclear][0]
        raise WaveformError(f"{wave['path']}: v({name}) is between the levels at {moment * 1e6:.4f} us")
    return (value > VDDD / 2).astype(int)


def codes(wave, times):
    return sum(levels(wave, name, times) << bit for bit, name in enumerate(CODE_BITS))


def clock(wave, after):
    """Rising clock edges after a time, while three quarters of a period still fits in the record, and the period."""
    edges = crossings(wave, "clk")
    if len(edges) < 8:
        raise WaveformError(f"{wave['path']}: {len(edges)} clock edges, too few")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > 0.02 * period):
        raise WaveformError(f"{wave['path']}: the clock period is not steady")
    edges = edges[(edges > after) & (edges + 0.75 * period < wave["time"][-1])]
    return edges, period


def resets(wave):
    """Reset assertions and releases, in order; the record must start in reset."""
    falls, rises = crossings(wave, "rst_n", rising=False), crossings(wave, "rst_n")
    if column(wave, "rst_n")[0] > VDDD / 2 or len(rises) == 0:
        raise WaveformError(f"{wave['path']}: the record does not start in reset and leave it")
    return falls, rises


def calibration(wave):
    """Clock edges from the last reset release, the period, and the index of the clock in which CAL_DONE
    is first high (clock k is the one that starts at the k-th edge after release, counted from 1), or None."""
    release = resets(wave)[1][-1]
    edges, period = clock(wave, release)
    if len(edges) == 0:
        raise WaveformError(f"{wave['path']}: no clock edge after reset release")
    done = levels(wave, "done", edges + period / 4)
    high = np.nonzero(done)[0]
    return release, edges, period, (int(high[0]) + 1 if len(high) else None)


def outcome(wave):
    """Final code, and CAL_DONE after the last release in seconds and in clock edges (None if it never rose)."""
    release, edges, period, done_clock = calibration(wave)
    final = int(codes(wave, [edges[-1] + period / 4])[0])
    rises = crossings(wave, "done")
    rises = rises[rises > release]
    if len(rises) == 0:
        return final, None, None
    return final, float(rises[0] - release), int(np.sum(edges <= rises[0]))


def counted_votes(wave, timing=Timing()):
    """For each vote, its code and the latch output after each strobe that it counts (all but its first),
    or None when the code moves within a vote."""
    _, edges, period, _ = calibration(wave)
    votes = []
    for window in range(timing.votes):
        start = timing.trial * timing.trials + window * timing.vote
        clocks = np.array([start + 1 + TONE_CLOCKS * pair for pair in range(1, timing.vote // TONE_CLOCKS)])
        if len(clocks) == 0 or clocks[-1] > len(edges):
            raise WaveformError(f"{wave['path']}: the record ends before the votes")
        code = codes(wave, edges[clocks - 1] + period / 4)
        if np.any(code != code[0]):
            return None
        votes.append((int(code[0]), [int(level) for level in levels(wave, "sign", edges[clocks - 1] + 0.75 * period)]))
    return votes


def steady_lock(wave, timing=Timing()):
    """True when the calibration ends inside the range with every counted vote below the tone at the final code
    and above it at the code above."""
    final, votes = outcome(wave)[0], counted_votes(wave, timing)
    if votes is None:
        return False
    (first_code, first), (second_code, second) = votes[:2]
    return (0 < final < TOP_CODE and first_code == final and second_code == final + 1
            and not any(first) and all(second))


# checks: each returns its failures as messages, and raises WaveformError when it cannot judge

def nearest_code(centres, tone=TONE_HZ):
    """The code whose bandpass centre lies nearest the tone, or None while a code not given could be nearer."""
    ordered = sorted(centres)
    if len(ordered) < 2 or ordered != list(range(ordered[0], ordered[-1] + 1)):
        raise WaveformError(f"centres must cover a run of at least two codes, got {ordered}")
    values = [centres[code] for code in ordered]
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise WaveformError("the bandpass centre does not rise with the code")
    best = min(ordered, key=lambda code: abs(centres[code] - tone))
    if (best == ordered[0] and best > 0) or (best == ordered[-1] and best < TOP_CODE):
        return None
    return best


def check_convergence(wave, centres):
    final, delay, _ = outcome(wave)
    nearest = nearest_code(centres)
    if nearest is None:
        raise WaveformError(f"the tone is not bracketed by the centres of codes {sorted(centres)}")
    if delay is None:
        return ["CAL_DONE never rose"]
    if abs(final - nearest) > 1:
        return [f"ended at code {final}, the model's nearest code is {nearest} "
                f"({centres[nearest] / 1e6:.4f} MHz there)"]
    return []


def check_done_time(wave, timing=Timing()):
    _, delay, count = outcome(wave)
    if delay is None:
        return ["CAL_DONE never rose after reset release"]
    if count > timing.done:
        return [f"CAL_DONE rose at clock edge {count} after reset release ({delay * 1e6:.3f} us), "
                f"limit {timing.done}"]
    return []


def check_bandwidth(wave, pins):
    """bw_out is 01 in every clock before the one in which CAL_DONE rises and equals the pins in every clock after.
    The clock in which it rises is not judged, because bw_out follows the registered cal a clock later."""
    _, edges, period, done_clock = calibration(wave)
    moments = edges + period / 4
    bw_out = levels(wave, "bwo0", moments) + 2 * levels(wave, "bwo1", moments)
    failures = []
    for index, value in enumerate(bw_out):
        number = index + 1
        wanted = BW_CAL if done_clock is None or number < done_clock else pins if number > done_clock else value
        if value != wanted:
            failures.append(f"bw_out {value:02b} in clock {number}, expected {wanted:02b}")
    return failures[:1] + ([f"and {len(failures) - 1} more clocks"] if len(failures) > 1 else [])


def check_phases(wave):
    """During calibration the tone is high in clocks 4m and 4m+1 after release, so it rises on each trial boundary,
    the strobe in clock 4m+1 (it rises one clock after the tone) and the auto-zero in clock 4m+2 (it ends one clock
    after the tone falls). Each is read early and late in the clock, and all three are low from CAL_DONE on."""
    _, edges, period, done_clock = calibration(wave)
    failures = []
    for name, phases in [("tone", (0, 1)), ("strobe", (1,)), ("az", (2,))]:
        for fraction in (0.25, 0.75):
            value = levels(wave, name, edges + fraction * period)
            for index, level in enumerate(value):
                number = index + 1
                running = done_clock is None or number < done_clock
                wanted = int(running and number % TONE_CLOCKS in phases)
                if level != wanted:
                    failures.append(f"{name} {'high' if level else 'low'} {fraction:g} of the way through "
                                    f"clock {number}{'' if running else ' after CAL_DONE'}")
                    break
    return failures


def check_half(wave):
    """half equals CAL_DONE in every clock of the record."""
    edges, period = clock(wave, wave["time"][0])
    moments = edges + period / 4
    half, done = levels(wave, "half", moments), levels(wave, "done", moments)
    differ = np.nonzero(half != done)[0]
    if len(differ):
        moment = moments[differ[0]]
        return [f"half {half[differ[0]]} and CAL_DONE {done[differ[0]]} at {moment * 1e6:.4f} us"]
    return []


def check_code_steps(wave, timing=Timing()):
    """The code starts at the first trial's value and changes only on trial and vote boundaries."""
    _, edges, period, done_clock = calibration(wave)
    code = codes(wave, edges + period / 4)
    failures = []
    first = code[:timing.trial - 1]
    if np.any(first != timing.first_code):
        failures.append(f"code {first[first != timing.first_code][0]} in the first trial, expected {timing.first_code}")
    for index in range(1, len(code)):
        if code[index] != code[index - 1] and index + 1 not in timing.boundaries:
            failures.append(f"code stepped from {code[index - 1]} to {code[index]} in clock {index + 1}, "
                            f"not a trial boundary")
            break
    return failures


def check_restart(wave, clean_code, clean_delay):
    """While reset is asserted again, the outputs return to their values in the first reset, and after the second
    release the calibration ends on the clean run's code at the clean run's time."""
    falls, rises = resets(wave)
    if len(rises) < 2 or len(falls) < 1:
        raise WaveformError(f"{wave['path']}: no second reset")
    fall, first_release = falls[-1], rises[0]
    edges, period = clock(wave, wave["time"][0])
    initial = edges[edges + 0.75 * period < first_release] + period / 4
    inside = edges[(edges > fall) & (edges + period / 4 < rises[-1])]
    during = np.concatenate([[fall], inside]) + period / 4
    if len(initial) < 2:
        raise WaveformError(f"{wave['path']}: the first reset holds fewer than two clocks")
    failures = []
    reference = {name: levels(wave, name, initial) for name in OUTPUTS}
    moved = [name for name, value in reference.items() if np.any(value != value[0])]
    if moved:
        failures.append("outputs moved during the first reset: " + " ".join(moved))
    for name in OUTPUTS:
        value = levels(wave, name, during)
        wrong = np.nonzero(value != reference[name][0])[0]
        if len(wrong):
            failures.append(f"{name} at {value[wrong[0]]} {(during[wrong[0]] - fall) * 1e9:.0f} ns into the second "
                            f"reset, {reference[name][0]} in the first")
    final, delay, _ = outcome(wave)
    if clean_delay is None:
        failures.append("the clean run has no CAL_DONE to compare")
    elif delay is None:
        failures.append("CAL_DONE never rose after the second release")
    else:
        if final != clean_code:
            failures.append(f"ended at code {final} after the second release, the clean run at {clean_code}")
        if abs(delay - clean_delay) > period / 4:
            failures.append(f"CAL_DONE {delay * 1e6:.3f} us after the second release, "
                            f"{clean_delay * 1e6:.3f} us in the clean run")
    return failures


# decks and runs

def deck(title, params, bw, reset=None, stop_us=RELEASE_US + CLOCK_US * Timing().done + AFTER_DONE_US):
    """The model calibrated by the logic, as in the model's calibration deck, writing the pins and outputs."""
    fixture = benchrun.logic(VDDD, RELEASE_US, bw, reset)
    nodes = " ".join(f"v({node})" for node in PINS + OUTPUTS)
    return f"""aurtune logic bench: {title}
.include $ROOT/benches/fixture.spice
{modelrun.card(params, VDDD)}
{modelrun.instance()}

* photodiode
Xpd iin 0 photodiode average=0

* outputs
Xbp bp 0 outload
Xhp hp 0 outload
{modelrun.detector(VDDD)}
* The comparator input sits exactly at its threshold in the operating point, and some runs stop there with
* too many analog/event alternations. This leak breaks the tie and moves a held sample by under 1 nV.
Rtie held 0 1e16
{modelrun.tone(VDDD)}
{fixture}
.options method=gear
.control
pre_osdi {modelrun.OSDI}
set num_threads=1
save {' '.join(PINS + OUTPUTS)}
tran 2n {stop_us:.4f}u
set wr_singlescale
set wr_vecnames
wrdata wave.txt {nodes}
.endc
.end
"""


def simulate(folder, title, params, bw=BW_CAL, reset=None, **options):
    title = f"{title}, " + (", ".join(f"{name} {value:.5g}" for name, value in params.items()) or "model defaults")
    benchrun.run_ngspice(deck(title, params, bw, reset, **options), folder, "calibration")
    return read_waveform(folder / "wave.txt")


def centres_near(params, code, folder):
    """Model centres, half step on, at a code and its neighbours, widened until the tone is bracketed."""
    centres = {}

    def measure_at(at):
        if at not in centres:
            centres[at] = modelrun.bandpass(params, VDDD, at, folder / f"ac_{at}")[0]

    for at in range(max(code - 1, 0), min(code + 1, TOP_CODE) + 1):
        measure_at(at)
    for _ in range(8):
        nearest = nearest_code(centres)
        if nearest is not None:
            return centres, nearest
        best = min(centres, key=lambda at: abs(centres[at] - TONE_HZ))
        measure_at(best - 1 if best == min(centres) else best + 1)
    raise BenchError(f"no bracket of the tone in {folder}: centres {centres}")


def placed(lock, folder):
    """iu1 that puts the half-step centre on the tone at the fractional code lock, from a guess and one AC run."""
    code = int(np.clip(round(lock), 0, TOP_CODE))
    aim = TONE_HZ * (64.5 + code) / (64.5 + lock)
    guess = IU1_GUESS * (64.5 + GUESS_LOCK) / (64.5 + lock)
    found = modelrun.bandpass({"iu1": guess}, VDDD, code, folder / "ac_guess")[0]
    return {"iu1": guess * aim / found}, code


class Tally:
    def __init__(self):
        self.judged = 0
        self.failed = 0
        self.failed_labels = set()

    def judge(self, label, name, failures):
        self.judged += 1
        if failures:
            self.failed += 1
            self.failed_labels.add(label)
            for message in failures:
                print(f"FAIL {label} {name}: {message}")

    def tidy(self, folder):
        """Drop the waveform of a run that passed every check; a failed run keeps its waveform as evidence."""
        if folder.name not in self.failed_labels:
            (folder / "wave.txt").unlink()


def label_of(lock):
    return "lock_" + f"{lock:g}".replace("-", "m").replace(".", "p")


def reset_test(folder):
    """The Icarus reset test, as before: every output known in reset and for 200 clocks after it."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/cal_ctrl.sv"),
                    str(ROOT / "tests/logic/reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no single reset_unknowns; see {folder / 'reset.log'}")
    return int(found[0])


def judge_run(tally, label, wave, pins=BW_CAL, centres=None):
    if centres is not None:
        tally.judge(label, "convergence", check_convergence(wave, centres))
    tally.judge(label, "done_time", check_done_time(wave))
    tally.judge(label, "bandwidth", check_bandwidth(wave, pins))
    tally.judge(label, "phases", check_phases(wave))
    tally.judge(label, "half", check_half(wave))
    tally.judge(label, "code_steps", check_code_steps(wave))


def report(label, wave, nearest=None):
    final, delay, count = outcome(wave)
    timing = "no CAL_DONE" if delay is None else f"CAL_DONE at clock edge {count}, {delay * 1e6:.3f} us after release"
    near = "" if nearest is None else f", nearest {nearest}"
    votes = counted_votes(wave) if delay else None
    votes = "unread" if votes is None else " ".join(f"{code}:{''.join(map(str, signs))}" for code, signs in votes)
    print(f"{label}: code {final}{near}, votes {votes}, {timing}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    unknowns = reset_test(folder / "reset")
    for path in [COSIM, modelrun.OSDI]:
        if not path.is_file():
            raise BenchError(f"no {path}; run make cosim model")
    tally = Tally()

    # convergence: the model as it is, then its centre moved over the code range by iu1
    steady, default = [], None
    for lock in [None] + LOCKS:
        label = "default" if lock is None else label_of(lock)
        run_folder = folder / label
        params, code = ({}, 62) if lock is None else placed(lock, run_folder)
        centres, nearest = centres_near(params, code, run_folder)
        wave = simulate(run_folder, label, params)
        report(label, wave, nearest)
        judge_run(tally, label, wave, centres=centres)
        if lock is None:
            default = (label, params, outcome(wave))
        if steady_lock(wave):
            steady.append((abs(outcome(wave)[0] - 64), label, params, outcome(wave)))
        tally.tidy(run_folder)

    # BW pins held at other settings through calibration
    for pins in BW_PINS:
        label = f"bw_{pins:02b}"
        wave = simulate(folder / label, label, {}, bw=pins)
        report(label, wave)
        judge_run(tally, label, wave, pins=pins)
        tally.tidy(folder / label)

    # Reset asserted again during calibration, on the case nearest mid-range whose counted votes were unanimous.
    # At a lock on the detector's threshold the decision turns with the simulator's steps, and a restarted
    # run could end one code away for that reason alone.
    reference, params, (clean_code, clean_delay, _) = min(steady)[1:] if steady else default
    note = "" if steady else ", as no convergence case ended with unanimous votes"
    print(f"reset cases restart from {reference}{note}: code {clean_code}")
    for label, clocks in RESETS.items():
        assert_us = RELEASE_US + clocks * CLOCK_US + 0.03
        second_us = RELEASE_US + (clocks + RESET_CLOCKS) * CLOCK_US
        pulse = (f"0 0 {RELEASE_US}u 0 {RELEASE_US + 0.0002}u {VDDD} {assert_us:.4f}u {VDDD} "
                 f"{assert_us + 0.0002:.4f}u 0 {second_us:.4f}u 0 {second_us + 0.0002:.4f}u {VDDD}")
        stop_us = second_us + CLOCK_US * Timing().done + AFTER_DONE_US
        wave = simulate(folder / label, label, params, reset=pulse, stop_us=stop_us)
        report(label, wave)
        tally.judge(label, "restart", check_restart(wave, clean_code, clean_delay))
        judge_run(tally, label, wave)
        tally.tidy(folder / label)

    print(f"reset_unknowns = {unknowns}")
    print(f"checks = {tally.judged}")
    print(f"failures = {tally.failed}")


if __name__ == "__main__":
    benchrun.run_bench(main)
