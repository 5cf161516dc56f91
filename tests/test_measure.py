import numpy as np
import pytest

import measure
from measure import MeasureError, bandpass_centre, error_pct, thd_pct, worst_signed

FREQ = np.logspace(5, 8, 601)


def second_order(kind, fo, quality, freq=FREQ):
    s = 2j * np.pi * freq
    wo = 2 * np.pi * fo
    denominator = s * s + s * wo / quality + wo * wo
    numerator = {"bandpass": s * wo / quality, "highpass": s * s, "lowpass": wo * wo}[kind]
    return numerator / denominator


@pytest.mark.parametrize("fo, quality", [(2.0e6, 2.0), (1.94e6, 1.6), (2.07e6, 2.4), (2.0e6, 4.0), (2.0e6, 1.0)])
def test_bandpass_known_answers(fo, quality):
    centre, measured = bandpass_centre(FREQ, second_order("bandpass", fo, quality))
    assert centre == pytest.approx(fo, rel=1e-3)
    assert measured == pytest.approx(quality, rel=1e-2)


def test_factor_of_two_in_q_is_seen():
    _, low = bandpass_centre(FREQ, second_order("bandpass", 2e6, 1.0))
    _, high = bandpass_centre(FREQ, second_order("bandpass", 2e6, 2.0))
    assert high / low == pytest.approx(2.0, rel=2e-2)


def test_magnitude_only_gives_the_same_answer():
    response = second_order("bandpass", 2.03e6, 2.0)
    assert bandpass_centre(FREQ, np.abs(response)) == pytest.approx(bandpass_centre(FREQ, response))


@pytest.mark.parametrize("kind", ["highpass", "lowpass"])
def test_other_responses_are_rejected(kind):
    with pytest.raises(MeasureError):
        bandpass_centre(FREQ, second_order(kind, 2e6, 2.0))


def test_sweep_that_misses_the_peak_is_rejected():
    freq = np.logspace(5, 6, 101)
    with pytest.raises(MeasureError):
        bandpass_centre(freq, second_order("bandpass", 2e6, 2.0, freq))


def test_error_sign():
    assert error_pct(2.06e6) == pytest.approx(3.0)
    assert error_pct(1.94e6) == pytest.approx(-3.0)


@pytest.mark.parametrize("values, worst", [([-2.5, 1.0, 2.0], -2.5), ([2.0, 1.0, -2.5], -2.5),
                                           ([2.6, -1.0, 0.5], 2.6), ([0.5, -1.0, 2.6], 2.6)])
def test_worst_signed_in_both_orders(values, worst):
    assert worst_signed(values) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_signed([])


def test_thd_known_answer():
    fo = 2e6
    time = np.linspace(0, 10 / fo, 20001)
    signal = np.sin(2 * np.pi * fo * time) + 0.03 * np.sin(6 * np.pi * fo * time) + 0.04 * np.sin(4 * np.pi * fo * time)
    assert thd_pct(time, signal, fo) == pytest.approx(5.0, rel=1e-2)


def test_thd_of_clean_sine_is_small_and_offset_ignored():
    fo = 2e6
    time = np.linspace(0, 6 / fo, 9001)
    assert thd_pct(time, 1.4 + 1e-6 * np.sin(2 * np.pi * fo * time), fo) < 0.01


def test_thd_needs_two_periods():
    time = np.linspace(0, 1 / 2e6, 1000)
    with pytest.raises(MeasureError):
        thd_pct(time, np.sin(2 * np.pi * 2e6 * time), 2e6)


def test_command_reads_a_sweep(tmp_path, capsys):
    response = second_order("bandpass", 2.04e6, 2.0)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([FREQ, response.real, response.imag]))
    assert measure.main(["centre", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fo_error_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["q"]) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("text", ["", "1e6 0.1\n" * 20, "freq real imag\n" + "1e6 0.1 0.2\n" * 20,
                                  "1e6 nan 0.1\n" * 20])
def test_garbled_or_missing_input_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    assert measure.main(["centre", str(path)]) == 1
    assert measure.main(["centre", str(tmp_path / "absent.txt")]) == 1
