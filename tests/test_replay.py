import numpy as np
import pytest

from benchrun import BenchError
from replay import crossings, lock_code, pick_after, rising_rows, staircase_threshold, values_at

TIME = np.linspace(0, 1e-6, 2001)
SQUARE = np.where(((TIME > 200.2e-9) & (TIME < 300.2e-9)) | ((TIME > 600.2e-9) & (TIME < 700.2e-9)), 3.3, 0.0)


def test_crossings_of_a_sine():
    signal = np.cos(2 * np.pi * 2e6 * TIME)
    assert crossings(TIME, signal, 0.0) == pytest.approx([375e-9, 875e-9], abs=1e-11)
    assert crossings(TIME, signal, 0.0, rising=False) == pytest.approx([125e-9, 625e-9], abs=1e-11)


def test_crossings_take_the_level():
    ramp = 3.3 * TIME / TIME[-1]
    assert crossings(TIME, ramp, 1.65) == pytest.approx([0.5e-6])
    assert crossings(TIME, ramp, 0.825) == pytest.approx([0.25e-6])
    assert len(crossings(TIME, ramp, 1.65, rising=False)) == 0


def test_rising_and_falling_edges_are_not_swapped():
    rising = crossings(TIME, SQUARE, 1.65)
    falling = crossings(TIME, SQUARE, 1.65, rising=False)
    assert rising == pytest.approx([200.25e-9, 600.25e-9], abs=1e-11)
    assert falling == pytest.approx([300.25e-9, 700.25e-9], abs=1e-11)


@pytest.mark.parametrize("time, signal", [(TIME, SQUARE[:-1]), (TIME[::-1], SQUARE), (TIME[:1], SQUARE[:1])])
def test_garbled_records_fail(time, signal):
    with pytest.raises(BenchError):
        crossings(time, signal, 1.65)


def test_values_at_instants():
    ramp = 2.0 * TIME
    assert values_at(TIME, ramp, [0.1e-6, 0.7e-6]) == pytest.approx([0.2e-6, 1.4e-6])


def test_values_outside_the_record_fail():
    with pytest.raises(BenchError):
        values_at(TIME, TIME, [1.5e-6])


def test_pick_after_takes_the_next_edge():
    assert pick_after([1.0, 3.0, 5.0], [0.5, 3.0, 4.0]) == pytest.approx([1.0, 5.0, 5.0])


def test_pick_after_with_no_edge_fails():
    with pytest.raises(BenchError):
        pick_after([1.0, 3.0], [3.5])


STEPS = 1e-6 * np.arange(-300.0, 301.0, 50.0)


def test_clean_staircase_reads_its_threshold():
    assert staircase_threshold(STEPS, STEPS > 60e-6, 100e-6) == pytest.approx(75e-6)
    assert staircase_threshold(STEPS, STEPS > -110e-6, 100e-6) == pytest.approx(-125e-6)


def test_downward_staircase_reads_the_same():
    assert staircase_threshold(STEPS[::-1], STEPS[::-1] > 60e-6, 100e-6) == pytest.approx(75e-6)


def test_one_memory_flip_near_the_threshold_is_read():
    decisions = STEPS > 10e-6
    decisions[np.argmin(np.abs(STEPS + 50e-6))] = True
    decisions[np.argmin(np.abs(STEPS - 50e-6))] = False
    assert staircase_threshold(STEPS, decisions, 100e-6) == pytest.approx(25e-6)


def test_a_flip_far_from_the_threshold_fails():
    decisions = STEPS > 10e-6
    decisions[1] = True
    with pytest.raises(BenchError):
        staircase_threshold(STEPS, decisions, 100e-6)


def test_inverted_decisions_fail():
    with pytest.raises(BenchError):
        staircase_threshold(STEPS, STEPS < 10e-6, 100e-6)


def test_threshold_one_step_inside_the_end_is_read():
    assert staircase_threshold(STEPS, STEPS > 210e-6, 40e-6) == pytest.approx(225e-6)


@pytest.mark.parametrize("level", [-1e-3, 1e-3, 260e-6, -260e-6])
def test_threshold_outside_or_at_the_end_fails(level):
    with pytest.raises(BenchError):
        staircase_threshold(STEPS, STEPS > level, 100e-6)


def test_garbled_staircase_fails():
    with pytest.raises(BenchError):
        staircase_threshold(STEPS, (STEPS > 0)[:-1], 100e-6)


def test_lock_code_and_fraction():
    assert lock_code({40: -1.0e-3, 41: 1.0e-3}) == (40, pytest.approx(0.5))
    assert lock_code({41: 3.0e-3, 40: -1.0e-3}) == (40, pytest.approx(0.25))
    assert lock_code({39: -4e-3, 40: -0.5e-3, 41: 1.5e-3, 42: 4e-3}) == (40, pytest.approx(0.25))


def test_lock_code_not_bracketed():
    assert lock_code({40: 1e-3, 41: 2e-3}) is None
    assert lock_code({40: -2e-3, 41: -1e-3}) is None
    assert lock_code({40: -2e-3, 42: 1e-3}) is None


@pytest.mark.parametrize("values", [{40: 1e-3, 41: -1e-3}, {39: -1e-3, 40: 1e-3, 41: -1e-3, 42: 1e-3}, {}])
def test_lock_code_that_does_not_turn_once_fails(values):
    with pytest.raises(BenchError):
        lock_code(values)


def test_repeated_time_points_are_dropped():
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 2.5], [2.0, 3.0]])
    assert rising_rows(data).tolist() == [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]]


def test_falling_time_fails():
    with pytest.raises(BenchError):
        rising_rows(np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]]))
