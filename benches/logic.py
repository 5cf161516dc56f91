#!/usr/bin/env python3
"""Calibration logic through d_cosim around the Verilog-A model, judged on its waveforms, and its Icarus benches."""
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

# Locks that put a trial code on the detector's threshold: the half-step centre at code - 0.5 is the
# calibration-mode centre at the code itself. Where the search ends next to that code, its vote sits on
# the threshold too.
BOUNDARY_LOCKS = [63.5, 31.5, 95.5, 15.5, 47.5, 79.5, 111.5, 0.5, 126.5, 59.5, 60.5]

# Signs planted on the logic's input in both vote windows, the dropped pair first and then the four
# counted ones (1: fo above the tone), and the step from the search result that they must give.
# The search itself runs on the model's decisions.
PLANTED_LOCK = 43.0
PLANTED = {
    "planted_first_2to2": ([1, 1, 0, 1, 0], [1, 1, 1, 1, 1], 0),
    "planted_first_3to1": ([0, 1, 1, 0, 1], [0, 0, 0, 0, 0], -1),
    "planted_first_1to3": ([1, 0, 0, 1, 0], [1, 1, 1, 1, 1], 0),
    "planted_second_2to2": ([0, 0, 0, 0, 0], [0, 0, 1, 0, 1], 0),
    "planted_second_3to1": ([0, 0, 0, 0, 0], [1, 0, 0, 1, 0], 1),
    "planted_second_1to3": ([0, 0, 0, 0, 0], [0, 1, 1, 0, 1], 0),
}

BW_PINS = [0b00, 0b10, 0b11]

# reset asserted again this many clocks after the release (80 ns after a clock edge) and held four clocks
RESETS = {"reset_msb": 6, "reset_search": 57, "reset_vote_first": 121, "reset_vote_second": 143}
RESET_CLOCKS = 4

OUTPUTS = CODE_BITS + ["bwo0", "bwo1", "half", "tone", "az", "strobe", "cal", "done"]
PINS = ["clk", "rst_n", "bw0", "bw1", "sign", "seen"]
TONE_CLOCKS = 4


class WaveformError(BenchError):
    pass


@dataclass(frozen=True)
class Timing:
    """Clock counts of the calibration. Clock k starts at the k-th rising edge after reset release, and
    the first trial and the first tone period start in clock start."""
    trial: int = 16
    trials: int = 7
    vote: int = 20
    votes: int = 2
    majority: int = 3
    start: int = 1

    @property
    def first_code(self):
        return 1 << (self.trials - 1)

    @property
    def top(self):
        return (1 << self.trials) - 1

    @property
    def search_end(self):
        return self.start + self.trial * self.trials

    @property
    def done(self):
        """The clock in which CAL_DONE is first high."""
        return self.search_end + self.vote * self.votes

    @property
    def boundaries(self):
        search = [self.start + self.trial * step for step in range(1, self.trials + 1)]
        return search + [self.search_end + self.vote * step for step in range(1, self.votes + 1)]

    @property
    def periods(self):
        return (self.done - self.start) // TONE_CLOCKS

    def strobe_clock(self, period):
        return self.start + TONE_CLOCKS * period + 1

    def decision_periods(self):
        per_trial = self.trial // TONE_CLOCKS
        return [per_trial * (step + 1) - 1 for step in range(self.trials)]

    def vote_periods(self, window):
        """The dropped period of a vote window and its counted ones."""
        first = (self.trial * self.trials + self.vote * window) // TONE_CLOCKS
        return first, list(range(first + 1, first + self.vote // TONE_CLOCKS))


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


def seen_signs(wave, timing=Timing()):
    """The sign that the logic saw in each tone period of the calibration, read late in the strobe's clock,
    just before the edge on which the logic takes it."""
    _, edges, period, _ = calibration(wave)
    clocks = np.array([timing.strobe_clock(number) for number in range(timing.periods)])
    if clocks[-1] > len(edges):
        raise WaveformError(f"{wave['path']}: the record ends before the last strobe of the calibration")
    return [int(level) for level in levels(wave, "seen", edges[clocks - 1] + 0.9 * period)]


def reference_codes(signs, timing=Timing()):
    """The code of each trial and vote window and the final code, from the sign of every tone period
    (1 when fo is above the tone), by the rules of the search and the votes alone."""
    if timing.votes != 2:
        raise WaveformError(f"the reference knows two vote windows, not {timing.votes}")
    if len(signs) != timing.periods or any(sign not in (0, 1) for sign in signs):
        raise WaveformError(f"expected {timing.periods} signs of 0 or 1, got {signs}")

    # search from the MSB, keeping a bit while fo is still below the tone
    code, steps = 0, []
    for step, decided in enumerate(timing.decision_periods()):
        tried = code | 1 << (timing.trials - 1 - step)
        steps.append(tried)
        if not signs[decided]:
            code = tried

    # one code down on a majority for above, else the code above on a majority for below
    above = sum(signs[number] for number in timing.vote_periods(0)[1])
    if above >= timing.majority and code > 0:
        return steps + [code, code - 1], code - 1
    if code == timing.top:
        return steps + [code, code], code
    below = sum(1 - signs[number] for number in timing.vote_periods(1)[1])
    return steps + [code, code + 1], code + 1 if below >= timing.majority else code


def expected_code(clock, steps, final, timing=Timing()):
    if clock >= timing.done:
        return final
    starts = [timing.start] + timing.boundaries[:-1]
    inside = [code for first, code in zip(starts, steps) if first <= clock]
    return inside[-1] if inside else timing.first_code


def counted_votes(wave, timing=Timing()):
    """For each vote window, its code and the signs that it counts, or None when the code moves within it."""
    _, edges, period, _ = calibration(wave)
    signs = seen_signs(wave, timing)
    votes = []
    for window in range(timing.votes):
        counted = timing.vote_periods(window)[1]
        clocks = np.array([timing.strobe_clock(number) for number in counted])
        code = codes(wave, edges[clocks - 1] + period / 4)
        if np.any(code != code[0]):
            return None
        votes.append((int(code[0]), [signs[number] for number in counted]))
    return votes


def steady_lock(wave, timing=Timing()):
    """True when the calibration ends inside the range with every counted vote below the tone at the final code
    and above it at the code above."""
    final, votes = outcome(wave)[0], counted_votes(wave, timing)
    if votes is None:
        return False
    (first_code, first), (second_code, second) = votes[:2]
    return (0 < final < timing.top and first_code == final and second_code == final + 1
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


def check_reference(wave, timing=Timing()):
    """The code in every clock from release on equals the one that the seen signs give, exactly."""
    _, edges, period, done_clock = calibration(wave)
    if len(edges) < timing.done:
        raise WaveformError(f"{wave['path']}: the record ends before clock {timing.done}")
    steps, final = reference_codes(seen_signs(wave, timing), timing)
    observed = codes(wave, edges + period / 4)
    wrong = [(clock, int(code), expected_code(clock, steps, final, timing))
             for clock, code in enumerate(observed, 1) if code != expected_code(clock, steps, final, timing)]
    if not wrong:
        return []
    clock, code, wanted = wrong[0]
    return [f"code {code} in clock {clock}, the seen signs give {wanted} ({len(wrong)} clocks differ)"]


def first_period(wave, timing=Timing()):
    """Width of the first tone pulse after release in clocks (None if it never starts or ends), and for each
    counted pair the clock of its strobe, of the last auto-zero before it (None if none) and of its code step."""
    release, edges, period, _ = calibration(wave)
    rises = crossings(wave, "tone")
    rises = rises[rises > release]
    falls = crossings(wave, "tone", rising=False)
    falls = falls[falls > rises[0]] if len(rises) else []
    width = float((falls[0] - rises[0]) / period) if len(falls) else None

    az = levels(wave, "az", edges + period / 2)
    counted = [(number, step) for step, number in enumerate(timing.decision_periods())]
    counted += [(number, timing.trials + window) for window in range(timing.votes)
                for number in timing.vote_periods(window)[1]]
    starts = [timing.start] + timing.boundaries
    pairs = []
    for number, step in counted:
        strobe = timing.strobe_clock(number)
        before = [clock for clock in range(1, strobe) if az[clock - 1]]
        pairs.append((strobe, before[-1] if before else None, starts[step]))
    return width, pairs


def check_auto_zero(wave, timing=Timing()):
    """The first tone pulse is two clocks wide, and every counted pair has its auto-zero after its code step,
    which for the first trial is reset release."""
    width, pairs = first_period(wave, timing)
    failures = []
    if width is None or abs(width - 2) > 0.05:
        failures.append(f"first tone pulse {'missing or unended' if width is None else f'{width:.2f} clocks wide'}")
    for strobe, auto_zero, step in pairs:
        if auto_zero is None or auto_zero < step:
            failures.append(f"the strobe in clock {strobe} is counted with no auto-zero since clock {step}")
            break
    return failures


def check_planted(wave, first, second, step, timing=Timing()):
    """The planted signs reached the logic, and the final code stands at its step from the search result."""
    signs = seen_signs(wave, timing)
    failures = []
    for window, planted in enumerate([first, second]):
        dropped, counted = timing.vote_periods(window)
        seen = [signs[number] for number in [dropped] + counted]
        if seen != planted:
            failures.append(f"vote window {window + 1} saw {seen}, planted {planted}")
    steps, _ = reference_codes(signs, timing)
    searched = steps[timing.trials]
    final = outcome(wave)[0]
    if not 0 < searched < timing.top:
        return failures + [f"the search ended at {searched}, where the planted votes cannot show their step"]
    if final != searched + step:
        failures.append(f"ended at {final}, {final - searched:+d} from the search result {searched}, planted {step:+d}")
    return failures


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


def check_phases(wave, timing=Timing()):
    """During calibration the tone is high in the first two clocks of every four from clock start, so it rises on
    each trial boundary, the strobe in the second (one clock after the tone rises) and the auto-zero in the
    third (one clock after the tone falls). Each is read early and late in the clock, and all three are low
    from CAL_DONE on."""
    _, edges, period, done_clock = calibration(wave)
    failures = []
    for name, phases in [("tone", (0, 1)), ("strobe", (1,)), ("az", (2,))]:
        for fraction in (0.25, 0.75):
            value = levels(wave, name, edges + fraction * period)
            for index, level in enumerate(value):
                number = index + 1
                running = done_clock is None or number < done_clock
                wanted = int(running and number >= timing.start and (number - timing.start) % TONE_CLOCKS in phases)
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
    first = code[:timing.start + timing.trial - 1]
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

def planted_sources(planted, timing=Timing()):
    """pwl sources that hold the logic's sign input at planted values, given by tone period, from a quarter
    into each strobe's clock to a quarter into the next, after the latch has settled and past the edge on
    which the logic takes it."""
    if not planted:
        return "Vforce force 0 0\nVplanted planted 0 0"
    first_edge = np.ceil(RELEASE_US / CLOCK_US) * CLOCK_US
    force, level = ["0 0"], ["0 0"]
    for number, value in sorted(planted.items()):
        begin = first_edge + (timing.strobe_clock(number) - 1 + 0.25) * CLOCK_US
        for time, on in [(begin, 1), (begin + CLOCK_US, 0)]:
            force += [f"{time:.4f}u {VDDD * (1 - on)}", f"{time + 0.0002:.4f}u {VDDD * on}"]
            level += [f"{time:.4f}u {level[-1].split()[1]}", f"{time + 0.0002:.4f}u {VDDD * value if on else 0}"]
    return f"Vforce force 0 pwl({' '.join(force)})\nVplanted planted 0 pwl({' '.join(level)})"


def deck(title, params, bw, reset=None, stop_us=RELEASE_US + CLOCK_US * Timing().done + AFTER_DONE_US, planted=None):
    """The model calibrated by the logic, as in the model's calibration deck, writing the pins and outputs."""
    fixture = benchrun.logic(VDDD, RELEASE_US, bw, reset)
    to_logic = "Ain [bw1 bw0 sign rst_n clk]"
    if fixture.count(to_logic) != 1:
        raise BenchError("the logic fixture's input bridge is not the one this bench rewires")
    fixture = fixture.replace(to_logic, "Ain [bw1 bw0 seen rst_n clk]")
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
* the sign that the logic sees, the latch's own or a planted one while force is high
Bseen seen 0 v=v(sign) + v(force) / {VDDD} * (v(planted) - v(sign))
{planted_sources(planted or {})}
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
    """One calibration; options go to the deck (stop_us, planted)."""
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


def icarus(folder, bench):
    """Compile a testbench of tests/logic with the logic and run it; its printout, also kept in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/cal_ctrl.sv"),
                            str(ROOT / f"tests/logic/{bench}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"iverilog failed on {bench}; see {log}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} on {bench}; see {log}")
    return run.stdout


def figure_of(text, name, bench):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{bench} printed no single {name}")
    return int(found[0])


def registers(source):
    """Names assigned with <= inside the always_ff blocks of a SystemVerilog source."""
    names = set()
    for block in re.split(r"\balways_ff\b", re.sub(r"//[^\n]*", "", source))[1:]:
        block = re.split(r"\b(?:always_comb|always|assign|endmodule)\b", block)[0]
        names.update(re.findall(r"(?:^|[;)]|\bbegin\b|\belse\b)\s*(\w+)\s*(?:\[[^\]]*\])?\s*<=", block, re.M))
    return names


def reset_test(folder):
    """Unknown registers and outputs of the logic in and after reset, in Icarus. A register of the RTL that the
    test does not check counts as unknown."""
    text = icarus(folder, "reset_tb")
    unknowns = figure_of(text, "reset_unknowns", "the reset test")
    for line in text.splitlines():
        if line.startswith("unknown "):
            print(f"reset test: {line}")
    checked = re.findall(r"^checked:((?: [\w.]+)+)$", text, re.M)
    found = registers((ROOT / "rtl/cal_ctrl.sv").read_text())
    if len(checked) != 1 or not found:
        raise BenchError("the reset test printed no list of checked registers, or the RTL shows none")
    missing = sorted(found - set(checked[0].split()))
    for name in missing:
        print(f"reset test: register {name} is not checked")
    print(f"reset test: {len(found)} registers, {figure_of(text, 'samples', 'the reset test')} samples")
    return unknowns + len(missing)


def sign_decoder_test(folder):
    """The Icarus bench of the search and votes on planted signs; its failure lines."""
    text = icarus(folder, "sign_decoder_tb")
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    passed = [line for line in text.splitlines() if line.startswith("pass")]
    if figure_of(text, "sign_decoder_failures", "the sign decoder bench") != len(failures) or not passed + failures:
        raise BenchError("the sign decoder bench's count does not match its lines")
    print(f"sign decoder bench: {len(passed)} cases passed, {len(failures)} failures")
    return failures


def judge_run(tally, label, wave, pins=BW_CAL, centres=None):
    if centres is not None:
        tally.judge(label, "convergence", check_convergence(wave, centres))
    tally.judge(label, "reference", check_reference(wave))
    tally.judge(label, "auto_zero", check_auto_zero(wave))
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
    search = "".join(str(seen_signs(wave)[number]) for number in Timing().decision_periods()) if delay else "unread"
    print(f"{label}: code {final}{near}, search signs {search}, votes {votes}, {timing}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    unknowns = reset_test(folder / "icarus")
    for path in [COSIM, modelrun.OSDI]:
        if not path.is_file():
            raise BenchError(f"no {path}; run make cosim model")
    tally = Tally()
    tally.judge("icarus", "sign_decoder", sign_decoder_test(folder / "icarus"))

    # convergence: the model as it is, then its centre moved over the code range by iu1
    steady, default = [], None
    for lock in [None] + LOCKS + BOUNDARY_LOCKS:
        label = "default" if lock is None else label_of(lock)
        run_folder = folder / label
        params, code = ({}, 62) if lock is None else placed(lock, run_folder)
        centres, nearest = centres_near(params, code, run_folder)
        wave = simulate(run_folder, label, params)
        report(label, wave, nearest)
        judge_run(tally, label, wave, centres=centres)
        if lock is None:
            default = (label, params, outcome(wave))
            width, pairs = first_period(wave)
            print(f"{label}: first tone pulse {width:.2f} clocks, first counted pair's auto-zero in clock "
                  f"{pairs[0][1]} and strobe in clock {pairs[0][0]}")
        if steady_lock(wave):
            steady.append((abs(outcome(wave)[0] - 64), label, params, outcome(wave)))
        tally.tidy(run_folder)

    # planted signs in the vote windows, the search on the model
    params, _ = placed(PLANTED_LOCK, folder / "planted")
    for label, (first, second, step) in PLANTED.items():
        timing = Timing()
        planted = dict(zip([timing.vote_periods(0)[0]] + timing.vote_periods(0)[1], first))
        planted.update(zip([timing.vote_periods(1)[0]] + timing.vote_periods(1)[1], second))
        wave = simulate(folder / label, label, params, planted=planted)
        report(label, wave)
        tally.judge(label, "planted", check_planted(wave, first, second, step))
        judge_run(tally, label, wave)
        tally.tidy(folder / label)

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
