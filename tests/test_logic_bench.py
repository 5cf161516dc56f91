import filecmp
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import logic
import logic_cases
from logic import Timing, WaveformError

# the shortened search of the cases: three 4-clock trials from code 4, two 8-clock votes, CAL_DONE in clock 28
SHORT = Timing(trial=4, trials=3, vote=8, votes=2, first_code=4)
PINS = logic_cases.PINS
BRACKET = {2: 1.985e6, 3: 1.999e6, 4: 2.013e6}


def wave(name):
    return logic.read_waveform(CASES / f"logic_{name}.txt")


def every_check(name):
    record = wave(name)
    clean_code, clean_delay, _ = logic.outcome(wave("clean"))
    results = {
        "convergence": logic.check_convergence(record, BRACKET),
        "done_time": logic.check_done_time(record, SHORT),
        "bandwidth": logic.check_bandwidth(record, PINS),
        "phases": logic.check_phases(record),
        "half": logic.check_half(record),
        "code_steps": logic.check_code_steps(record, SHORT),
    }
    if name.startswith("reset"):
        results["restart"] = logic.check_restart(record, clean_code, clean_delay)
    return {check: failures for check, failures in results.items() if failures}


def test_cases_match_their_generator(tmp_path):
    logic_cases.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("logic_*.txt"))
    assert all(filecmp.cmp(tmp_path / name, CASES / name, shallow=False) for name in written)


def test_design_timing():
    assert Timing().done == 152
    assert Timing().boundaries == [16, 32, 48, 64, 80, 96, 112, 132, 152]


@pytest.mark.parametrize("name", ["clean", "reset"])
def test_clean_run_passes_every_check(name):
    assert every_check(name) == {}


def test_clean_run_outcome():
    code, delay, edges = logic.outcome(wave("clean"))
    assert (code, edges) == (3, 28)
    assert delay == pytest.approx(28 * 125e-9 - 50e-9, abs=1e-9)


@pytest.mark.parametrize("name, failed", [
    ("done_late", {"done_time"}),
    ("no_done", {"convergence", "done_time"}),
    ("strobe_early", {"phases"}),
    ("tone_after_done", {"phases"}),
    ("tone_falling_edge", {"phases"}),
    ("code_off_boundary", {"code_steps"}),
    ("bw_during_cal", {"bandwidth"}),
    ("bw_held", {"bandwidth"}),
    ("half_late", {"half"}),
    ("reset_code_held", {"restart"}),
    ("reset_slow", {"restart", "done_time"}),
    ("reset_other_code", {"restart"}),
])
def test_each_fault_fails_its_check_alone(name, failed):
    assert set(every_check(name)) == failed


def test_one_clock_late_passes_a_longer_limit():
    assert logic.check_done_time(wave("done_late"), Timing(trial=4, trials=3, vote=8, votes=2, first_code=4)) != []
    assert logic.check_done_time(wave("done_late"), Timing(trial=4, trials=3, vote=9, votes=2, first_code=4)) == []


def test_pins_other_than_the_run_fail_after_done():
    assert logic.check_bandwidth(wave("clean"), 0b11) != []
    assert logic.check_bandwidth(wave("clean"), 0b01) != []


@pytest.mark.parametrize("centres, passes", [
    ({2: 1.985e6, 3: 1.999e6, 4: 2.013e6}, True),
    ({3: 1.99e6, 4: 2.001e6, 5: 2.02e6}, True),
    ({1: 1.99e6, 2: 2.001e6, 3: 2.02e6}, True),
    ({4: 1.99e6, 5: 2.001e6, 6: 2.02e6}, False),
    ({0: 1.99e6, 1: 2.001e6, 2: 2.02e6}, False),
])
def test_convergence_within_one_code(centres, passes):
    assert (logic.check_convergence(wave("clean"), centres) == []) == passes


def test_convergence_needs_a_bracket():
    with pytest.raises(WaveformError):
        logic.check_convergence(wave("clean"), {5: 2.01e6, 6: 2.02e6})


@pytest.mark.parametrize("centres, nearest", [
    ({9: 1.990e6, 10: 1.997e6, 11: 2.010e6}, 10),
    ({9: 1.990e6, 10: 2.003e6, 11: 2.010e6}, 10),
    ({9: 1.990e6, 10: 1.995e6, 11: 2.004e6, 12: 2.012e6}, 11),
    ({9: 1.988e6, 10: 1.996e6, 11: 2.005e6, 12: 2.012e6}, 10),
    ({0: 2.03e6, 1: 2.05e6}, 0),
    ({126: 1.96e6, 127: 1.98e6}, 127),
    ({9: 2.003e6, 10: 2.010e6}, None),
    ({9: 1.990e6, 10: 1.995e6}, None),
])
def test_nearest_code_either_side(centres, nearest):
    assert logic.nearest_code(centres) == nearest


@pytest.mark.parametrize("centres", [{9: 2.01e6, 10: 2.00e6, 11: 1.99e6}, {9: 1.99e6, 11: 2.01e6}, {9: 1.99e6}])
def test_nearest_code_rejects_bad_centres(centres):
    with pytest.raises(WaveformError):
        logic.nearest_code(centres)


def test_votes_of_the_clean_run():
    record = wave("clean")
    assert logic.counted_votes(record, SHORT) == [(3, [0]), (4, [1])]
    assert logic.steady_lock(record, SHORT)


def test_a_split_vote_is_not_steady():
    # reset_other_code ends on the code above although the vote there read above
    assert not logic.steady_lock(wave("reset_other_code"), SHORT)


@pytest.mark.parametrize("name", ["garbled", "short_row", "missing"])
def test_unreadable_file_fails(name):
    with pytest.raises(WaveformError):
        logic.read_waveform(CASES / f"logic_{name}.txt")


def test_missing_column_fails_the_check_that_needs_it():
    record = wave("no_half")
    assert logic.check_phases(record) == []
    with pytest.raises(WaveformError):
        logic.check_half(record)


def test_restart_needs_a_second_reset():
    with pytest.raises(WaveformError):
        logic.check_restart(wave("clean"), 3, 3.45e-6)


def test_empty_and_headless_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join((CASES / "logic_clean.txt").read_text().splitlines()[1:]))
    for path in [empty, headless]:
        with pytest.raises(WaveformError):
            logic.read_waveform(path)
