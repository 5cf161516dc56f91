#!/usr/bin/env python3
"""Writes the logic_*.txt waveforms that tests/test_logic_bench.py judges: python3 tests/cases/logic_cases.py.

They are built here, not simulated. Each is a calibration of a shortened search (three 8-clock trials from
code 4 in clocks 1 to 24, then two 20-clock votes, CAL_DONE in clock 65) in the wrdata layout of the logic
bench, clean or with one fault.
"""
from pathlib import Path

PERIOD = 125e-9
RAMP = 0.2e-9
VDDD = 1.2
PINS = 0b10
DONE = 65
FIRST_CODE = 4
# first clock of each code: 4 is above the tone, 2 below, 3 below, 4 above again, so 3 is kept
CODES = [(1, 4), (9, 2), (17, 3), (45, 4), (65, 3)]
LOCK = 3
RELEASE = 4 * PERIOD + 50e-9
CLOCKS = 78

# tone periods of the vote windows, the dropped one first
FIRST_VOTE = [6, 7, 8, 9, 10]
SECOND_VOTE = [11, 12, 13, 14, 15]

CODE_BITS = [f"code{bit}" for bit in range(7)]
COLUMNS = ["clk", "rst_n", "bw0", "bw1", "sign", "seen"] + CODE_BITS + ["bwo0", "bwo1", "half", "tone", "az", "strobe",
                                                                "cal", "done"]


def code_at(clock, codes):
    return [code for first, code in codes if first <= clock][-1]


def outputs(code, bw, half, tone, az, strobe, cal, done):
    values = {name: (code >> bit) & 1 for bit, name in enumerate(CODE_BITS)}
    values.update(bwo0=bw & 1, bwo1=bw >> 1, half=half, tone=tone, az=az, strobe=strobe, cal=cal, done=done)
    return values


def in_reset(pins):
    return outputs(FIRST_CODE, pins, 0, 0, 0, 0, 0, 0)


def running(clock, pins=PINS, done=DONE, codes=CODES):
    """Outputs in clock k after reset release, as the logic drives them."""
    finished = clock >= done
    phase = (clock - 1) % 4
    cal = int(clock <= done)
    return outputs(code_at(clock, codes), 1 if cal else pins, int(finished), int(not finished and phase in (0, 1)),
                   int(not finished and phase == 2), int(not finished and phase == 1), cal, int(finished))


def render(path, resets, state, pins=PINS, late=(), clocks=CLOCKS, planted=None):
    """Write a waveform: resets are the (fall, rise) times of further resets, state(clock, pins) gives the
    outputs in each clock after the last release, columns in late change on the falling clock edge, and
    planted maps tone periods to the sign that the logic sees in place of the latch's."""
    events = {}

    def change(time, **values):
        events.setdefault(round(time, 15), {}).update(values)

    releases = [RELEASE] + [rise for _, rise in resets]
    for fall, _ in resets:
        change(fall, rst_n=0, **in_reset(pins))
    for rise in releases:
        change(rise, rst_n=1)
    sign = seen = 0
    for edge in range(clocks):
        time = edge * PERIOD
        change(time, clk=1)
        change(time + PERIOD / 2, clk=0)
        started = [rise for rise in releases if rise < time]
        low = any(fall < time < rise for fall, rise in resets)
        if not started or low:
            values = in_reset(pins)
        else:
            clock = sum(1 for other in range(edge + 1) if other * PERIOD > started[-1])
            values = state(clock, pins)
            # the latch output after each strobe: high when the code is above the lock
            if values["strobe"]:
                sign = int(sum(values[name] << bit for bit, name in enumerate(CODE_BITS)) > LOCK)
                seen = (planted or {}).get((clock - 1) // 4, sign)
        change(time, **{name: value for name, value in values.items() if name not in late})
        change(time + PERIOD / 2, sign=sign, seen=seen,
               **{name: value for name, value in values.items() if name in late})

    current = dict.fromkeys(COLUMNS, 0)
    current.update(bw0=pins & 1, bw1=pins >> 1)
    rows = [" time " + " ".join(f"v({name})" for name in COLUMNS)]

    def row(time):
        rows.append(f" {time:.6e} " + " ".join("1.2" if current[name] else "0" for name in COLUMNS))

    for time in sorted(events):
        row(time)
        current.update(events[time])
        row(time + RAMP)
    row(clocks * PERIOD)
    Path(path).write_text("\n".join(rows) + "\n")


def variant(**changes):
    """The clean state with some outputs replaced in some clocks: changes maps a name to a function of
    (clock, values) that returns the new value."""
    def state(clock, pins):
        values = running(clock, pins)
        for name, rule in changes.items():
            values[name] = rule(clock, values)
        return values
    return state


def second_reset(clocks_in, low_clocks=4):
    fall = RELEASE + clocks_in * PERIOD + 30e-9
    return fall, RELEASE + (clocks_in + low_clocks) * PERIOD


def write(folder):
    folder = Path(folder)
    done_late = DONE + 1
    stepped_down = CODES[:3] + [(45, 2), (65, 2)]
    cases = {
        "clean": dict(state=running),
        "done_late": dict(state=lambda clock, pins: running(clock, pins, done=done_late)),
        "no_done": dict(state=lambda clock, pins: running(clock, pins, done=10 * CLOCKS, codes=CODES[:-1])),
        "strobe_early": dict(state=variant(strobe=lambda clock, values: int(clock < DONE and clock % 4 == 1))),
        "tone_after_done": dict(state=variant(tone=lambda clock, values: int((clock - 1) % 4 in (0, 1)))),
        "tone_short_first": dict(state=variant(tone=lambda clock, values: 0 if clock == 2 else values["tone"])),
        "az_missing": dict(state=variant(az=lambda clock, values: 0 if clock == 11 else values["az"])),
        "split_first": dict(state=running, planted=dict(zip(FIRST_VOTE, [1, 1, 0, 1, 0]))),
        "split_first_stepped": dict(state=lambda clock, pins: running(clock, pins, codes=stepped_down),
                                    planted=dict(zip(FIRST_VOTE, [1, 1, 0, 1, 0]))),
        "majority_first": dict(state=lambda clock, pins: running(clock, pins, codes=stepped_down),
                               planted=dict(zip(FIRST_VOTE, [0, 1, 1, 0, 1]))),
        "majority_ignored": dict(state=running, planted=dict(zip(FIRST_VOTE, [0, 1, 1, 0, 1]))),
        "tone_falling_edge": dict(state=running, late=("tone",)),
        "code_off_boundary": dict(state=variant(code1=lambda clock, values: int(clock == 6) or values["code1"],
                                                code0=lambda clock, values: int(clock == 6) or values["code0"])),
        "bw_during_cal": dict(state=variant(bwo0=lambda clock, values: 0 if clock == 10 else values["bwo0"],
                                            bwo1=lambda clock, values: 1 if clock == 10 else values["bwo1"])),
        "bw_held": dict(state=variant(bwo0=lambda clock, values: 1 if clock > DONE else values["bwo0"],
                                      bwo1=lambda clock, values: 0 if clock > DONE else values["bwo1"])),
        "half_late": dict(state=variant(half=lambda clock, values: int(clock > DONE))),
        "reset": dict(state=running, resets=[second_reset(10)], clocks=CLOCKS + 14),
        "reset_code_held": dict(state=running, resets=[second_reset(10)], clocks=CLOCKS + 14, held="code"),
        "reset_slow": dict(state=lambda clock, pins: running(clock, pins, done=done_late),
                           resets=[second_reset(10)], clocks=CLOCKS + 14),
        "reset_other_code": dict(state=lambda clock, pins: running(clock, pins, codes=CODES[:-1] + [(DONE, 4)]),
                                 resets=[second_reset(10)], clocks=CLOCKS + 14),
    }
    for name, case in cases.items():
        path = folder / f"logic_{name}.txt"
        render(path, case.get("resets", []), case["state"], late=case.get("late", ()),
               clocks=case.get("clocks", CLOCKS), planted=case.get("planted"))
        if case.get("held") == "code":
            hold_code_in_reset(path, case["resets"][0])

    # garbled files, cut from the clean one
    clean = (folder / "logic_clean.txt").read_text().splitlines()
    garbled = clean[:40] + [clean[40].replace("1.2", "1.2.0", 1)] + clean[41:]
    (folder / "logic_garbled.txt").write_text("\n".join(garbled) + "\n")
    short = clean[:60] + [" ".join(clean[60].split()[:12])] + clean[61:]
    (folder / "logic_short_row.txt").write_text("\n".join(short) + "\n")
    header = clean[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(half)"]

    # the seen sign at half of VDDD through the second half of the strobe clock of tone period 4 (clock 18)
    seen = header.index("v(seen)")
    start = RELEASE - 50e-9 + 18 * PERIOD
    between = [clean[0]]
    for line in clean[1:]:
        fields = line.split()
        if start + PERIOD / 2 <= float(fields[0]) <= start + PERIOD + RAMP / 2:
            fields[seen] = "0.6"
        between.append(" " + " ".join(fields))
    (folder / "logic_seen_between.txt").write_text("\n".join(between) + "\n")
    (folder / "logic_no_half.txt").write_text(
        "\n".join(" " + " ".join(line.split()[index] for index in keep) for line in clean) + "\n")


def hold_code_in_reset(path, reset):
    """Leave the code bits at their value from before the second reset until the first clock edge after it."""
    fall, rise = reset
    edge = -(-rise // PERIOD) * PERIOD
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    columns = [header.index(f"v({name})") for name in CODE_BITS]
    before = None
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        if time < fall:
            before = [fields[index] for index in columns]
        elif time <= edge:
            for index, value in zip(columns, before):
                fields[index] = value
        out.append(" " + " ".join(fields))
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
