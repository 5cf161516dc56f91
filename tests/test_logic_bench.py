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

# the shortened search of the cases: three 8-clock trials from code 4, two 20-clock votes, CAL_DONE in clock 65
SHORT = Timing(trial=8, trials=3, vote=20, votes=2)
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
        "phases": logic.check_phases(record, SHORT),
        "half": logic.check_half(record),
        "code_steps": logic.check_code_steps(record, SHORT),
        "reference": logic.check_reference(record, SHORT),
        "auto_zero": logic.check_auto_zero(record, SHORT),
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
    timing = Timing()
    assert (timing.done, timing.first_code, timing.periods) == (153, 64, 38)
    assert timing.boundaries == [17, 33, 49, 65, 81, 97, 113, 133, 153]
    assert timing.decision_periods() == [3, 7, 11, 15, 19, 23, 27]
    assert timing.vote_periods(0) == (28, [29, 30, 31, 32])
    assert timing.vote_periods(1) == (33, [34, 35, 36, 37])
    assert [timing.strobe_clock(number) for number in (0, 3, 29)] == [2, 14, 118]


def test_calibration_ends_within_20_us_of_release():
    assert (Timing().done - 1) * 0.125 < 20


@pytest.mark.parametrize("name", ["clean", "reset", "split_first", "majority_first"])
def test_clean_run_passes_every_check(name):
    assert every_check(name) == {}


def test_clean_run_outcome():
    code, delay, edges = logic.outcome(wave("clean"))
    assert (code, edges) == (3, 65)
    assert delay == pytest.approx(65 * 125e-9 - 50e-9, abs=1e-9)


@pytest.mark.parametrize("name, failed", [
    ("done_late", {"done_time"}),
    ("no_done", {"convergence", "done_time", "reference"}),
    ("strobe_early", {"phases"}),
    ("tone_after_done", {"phases"}),
    ("tone_falling_edge", {"phases"}),
    ("tone_short_first", {"phases", "auto_zero"}),
    ("az_missing", {"phases", "auto_zero"}),
    ("code_off_boundary", {"code_steps", "reference"}),
    ("bw_during_cal", {"bandwidth"}),
    ("bw_held", {"bandwidth"}),
    ("half_late", {"half"}),
    ("reset_code_held", {"restart"}),
    ("reset_slow", {"restart", "done_time"}),
    ("reset_other_code", {"restart", "reference"}),
    ("split_first_stepped", {"reference"}),
    ("majority_ignored", {"reference"}),
])
def test_each_fault_fails_its_check_alone(name, failed):
    assert set(every_check(name)) == failed


def test_one_clock_late_passes_a_longer_limit():
    assert logic.check_done_time(wave("done_late"), SHORT) != []
    assert logic.check_done_time(wave("done_late"), Timing(trial=8, trials=3, vote=21, votes=2)) == []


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
    assert logic.counted_votes(record, SHORT) == [(3, [0, 0, 0, 0]), (4, [1, 1, 1, 1])]
    assert logic.steady_lock(record, SHORT)


def test_seen_signs_are_the_planted_ones():
    signs = logic.seen_signs(wave("split_first"), SHORT)
    assert signs == [1, 1, 0, 0, 0, 0] + [1, 1, 0, 1, 0] + [1, 1, 1, 1, 1]
    assert logic.seen_signs(wave("clean"), SHORT) == [1, 1, 0, 0, 0, 0] + [0] * 5 + [1] * 5
    assert logic.counted_votes(wave("split_first"), SHORT)[0] == (3, [1, 0, 1, 0])


def test_seen_sign_between_levels_fails():
    with pytest.raises(WaveformError):
        logic.seen_signs(wave("seen_between"), SHORT)
    with pytest.raises(WaveformError):
        logic.check_reference(wave("seen_between"), SHORT)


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


def signs_of(decisions, first, second, fill=0, timing=Timing()):
    """Signs by tone period: the search decisions, then each vote window's dropped pair and counted pairs."""
    signs = [fill] * timing.periods
    for number, sign in zip(timing.decision_periods(), decisions):
        signs[number] = sign
    for window, planted in enumerate([first, second]):
        dropped, counted = timing.vote_periods(window)
        for number, sign in zip([dropped] + counted, planted):
            signs[number] = sign
    return signs


# search signs that end at 60: 64 above, 32 48 56 60 below, 62 61 above
TO_60 = [1, 0, 0, 0, 0, 1, 1]
SEARCH_60 = [64, 32, 48, 56, 60, 62, 61]


@pytest.mark.parametrize("decisions, first, second, steps, final", [
    ([0] * 7, [0] * 5, [0] * 5, [64, 96, 112, 120, 124, 126, 127, 127, 127], 127),
    ([1] * 7, [1] * 5, [1] * 5, [64, 32, 16, 8, 4, 2, 1, 0, 1], 0),
    ([1] * 7, [1] * 5, [0] * 5, [64, 32, 16, 8, 4, 2, 1, 0, 1], 1),
    (TO_60, [0] * 5, [1] * 5, SEARCH_60 + [60, 61], 60),
    (TO_60, [1, 1, 0, 1, 0], [1] * 5, SEARCH_60 + [60, 61], 60),
    (TO_60, [0, 1, 1, 0, 1], [0] * 5, SEARCH_60 + [60, 59], 59),
    (TO_60, [1, 0, 0, 1, 0], [1] * 5, SEARCH_60 + [60, 61], 60),
    (TO_60, [0] * 5, [0, 0, 1, 0, 1], SEARCH_60 + [60, 61], 60),
    (TO_60, [0] * 5, [1, 0, 0, 1, 0], SEARCH_60 + [60, 61], 61),
    (TO_60, [0] * 5, [0, 1, 1, 0, 1], SEARCH_60 + [60, 61], 60),
    (TO_60, [1, 1, 1, 1, 1], [1, 0, 0, 0, 0], SEARCH_60 + [60, 59], 59),
    ([1, 1, 0, 1, 0, 1, 0], [0] * 5, [1] * 5, [64, 32, 16, 24, 20, 22, 21, 21, 22], 21),
])
def test_reference_codes_of_known_signs(decisions, first, second, steps, final):
    assert logic.reference_codes(signs_of(decisions, first, second)) == (steps, final)


def test_reference_reads_only_decided_and_counted_pairs():
    signs = signs_of(TO_60, [0, 1, 0, 0, 1], [1] * 5)
    filled = signs_of(TO_60, [0, 1, 0, 0, 1], [1] * 5, fill=1)
    assert signs != filled
    assert logic.reference_codes(signs) == logic.reference_codes(filled) == (SEARCH_60 + [60, 61], 60)


def test_inverted_signs_give_another_code():
    # 64 kept, 96 80 72 68 dropped, 66 67 kept, then every vote for above at 67
    inverted = [1 - sign for sign in signs_of(TO_60, [0] * 5, [1] * 5)]
    assert logic.reference_codes(inverted) == ([64, 96, 80, 72, 68, 66, 67, 67, 66], 66)


def test_expected_code_in_each_clock():
    steps, final = logic.reference_codes(signs_of(TO_60, [0, 1, 1, 0, 1], [0] * 5))
    timing = Timing()
    assert [logic.expected_code(clock, steps, final) for clock in (1, 16, 17, 112, 113, 132, 133, 152, 153, 200)] \
        == [64, 64, 32, 61, 60, 60, 59, 59, 59, 59]
    assert timing.done == 153


@pytest.mark.parametrize("signs", [[0] * 37, [0] * 39, [0] * 37 + [2], [0] * 37 + [None]])
def test_reference_rejects_garbled_signs(signs):
    with pytest.raises(WaveformError):
        logic.reference_codes(signs)


def test_reference_needs_two_vote_windows():
    with pytest.raises(WaveformError):
        logic.reference_codes([0] * 33, Timing(votes=1))


def test_registers_of_the_rtl():
    found = logic.registers((ROOT / "rtl" / "cal_ctrl.sv").read_text())
    assert found == {"count", "sync", "kept", "trial", "votes", "no_step_up", "cal_done", "tone", "strobe", "az", "cal"}


def test_registers_ignore_comments_and_continuous_assignments():
    source = """
    assign a = b <= c;
    always_ff @(posedge clk) begin
      // d <= 1;
      e[3:0] <= f;
      if (m <= n) g <= h <= i;
    end
    always_comb j = k;
    """
    assert logic.registers(source) == {"e", "g"}


def test_first_period_of_the_clean_run():
    width, pairs = logic.first_period(wave("clean"), SHORT)
    assert width == pytest.approx(2.0, abs=0.01)
    assert pairs[0] == (6, 3, 1)
    assert pairs[3] == (30, 27, 25)


def test_first_period_with_a_short_first_pulse():
    width, _ = logic.first_period(wave("tone_short_first"), SHORT)
    assert width == pytest.approx(1.0, abs=0.01)
