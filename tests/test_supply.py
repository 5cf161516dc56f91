import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError, at_frequency, psrr_ua_per_v, shift_pct_per_v, slope_per_pct

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import psrr
import whole
from benchrun import BenchError

POINTS = np.linspace(1.98e6, 2.02e6, 9)


def lowpass(freq, fo=2e6, quality=2.0):
    s = 2j * np.pi * np.asarray(freq)
    wo = 2 * np.pi * fo
    return wo * wo / (s * s + s * wo / quality + wo * wo)


# psrr arithmetic

@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5, np.pi])
def test_psrr_known_answer_at_any_phase(phase):
    assert psrr_ua_per_v(1e-6 * np.exp(1j * phase), 0.5 * np.exp(-0.3j)) == pytest.approx(2.0)


def test_psrr_sees_a_factor_of_two_in_gain():
    assert psrr_ua_per_v(278e-6, 0.25) == pytest.approx(2 * psrr_ua_per_v(278e-6, 0.5))


def test_psrr_over_a_sweep():
    supply = np.array([1e-6, 2e-6, 4e-6]) * 1j
    gain = np.array([0.1, 0.5, 1.0])
    assert psrr_ua_per_v(supply, gain) == pytest.approx([10.0, 4.0, 4.0])


@pytest.mark.parametrize("supply, gain", [(1e-6, 0.0), (np.nan, 0.5), (1e-6, np.inf), (1e-6 + 0j, [0.5, 0.0])])
def test_psrr_garbled_input_fails(supply, gain):
    with pytest.raises(MeasureError):
        psrr_ua_per_v(supply, gain)


# the point at 2.00 MHz

def test_point_is_taken_at_the_centre():
    assert at_frequency(POINTS, POINTS * 1e-6, 2e6) == pytest.approx(2.0)


@pytest.mark.parametrize("freq", [np.linspace(1.98e6, 2.02e6, 8), np.array([])])
def test_sweep_without_the_centre_fails(freq):
    with pytest.raises(MeasureError):
        at_frequency(freq, freq, 2e6)


def test_non_finite_point_fails():
    values = np.ones(9) * (1 + 1j)
    values[4] = np.nan
    with pytest.raises(MeasureError):
        at_frequency(POINTS, values, 2e6)


# detector slope in % of fo

def test_slope_of_a_straight_line_is_exact():
    percent = 100 * (POINTS - 2e6) / 2e6
    assert slope_per_pct(POINTS, (3 - 2j) + (0.5 + 1j) * percent) == pytest.approx(0.5 + 1j)


def test_slope_of_a_lowpass_at_its_centre():
    # dH/d% at fo of wo^2/(s^2 + s wo/Q + wo^2) is Q^2 (-2 + j/Q) / 100
    quality = 2.0
    expected = quality ** 2 * (-2 + 1j / quality) / 100
    assert slope_per_pct(POINTS, lowpass(POINTS, quality=quality)) == pytest.approx(expected, rel=1e-2)


def test_slope_scales_with_the_transfer():
    single = slope_per_pct(POINTS, lowpass(POINTS))
    assert slope_per_pct(POINTS, 2e4 * lowpass(POINTS)) == pytest.approx(2e4 * single)


@pytest.mark.parametrize("freq", [np.linspace(1.98e6, 2.0e6, 9), np.linspace(2.0e6, 2.02e6, 9),
                                  np.linspace(1.8e6, 2.2e6, 3), POINTS[::-1]])
def test_slope_needs_close_points_on_both_sides(freq):
    with pytest.raises(MeasureError):
        slope_per_pct(freq, lowpass(freq))


def test_slope_of_garbled_transfer_fails():
    transfer = lowpass(POINTS)
    transfer[3] = np.nan
    with pytest.raises(MeasureError):
        slope_per_pct(POINTS, transfer)


# apparent fo shift per volt

def test_tone_fundamental():
    assert measure.TONE_FUNDAMENTAL_A == pytest.approx(1.91e-6, rel=1e-3)


def test_shift_known_answer():
    # 1 mV/V of ripple against 1.91 mV/% of tone is 0.524 %/V, whatever the phases
    assert shift_pct_per_v(1e-3j, -1e3 + 0j) == pytest.approx(0.5236, rel=1e-3)
    assert shift_pct_per_v(2e-3, 1e3j) == pytest.approx(2 * 0.5236, rel=1e-3)


@pytest.mark.parametrize("pair, slope", [(1e-3, 0j), (np.nan, 1e3), (1e-3, complex(np.inf, 0))])
def test_shift_garbled_input_fails(pair, slope):
    with pytest.raises(MeasureError):
        shift_pct_per_v(pair, slope)


# reading the bench's files

def test_bench_reads_complex_columns(tmp_path):
    path = tmp_path / "points.txt"
    np.savetxt(path, np.column_stack([POINTS, np.ones(9), -np.ones(9), 2 * np.ones(9), np.zeros(9)]))
    freq, (first, second) = psrr.complex_columns(path, 2)
    assert first[0] == 1 - 1j and second[0] == 2


@pytest.mark.parametrize("text", ["", "2e6 0.1\n" * 9, "freq real imag\n" * 9])
def test_bench_garbled_or_missing_file_fails(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        psrr.complex_columns(path, 1)
    with pytest.raises(MeasureError):
        psrr.complex_columns(tmp_path / "absent.txt", 1)


# VDDA split per block

def test_split_gives_every_block_its_own_vdda(tmp_path):
    paths = psrr.write_split(tmp_path)
    blocks = set(paths["blocks"].values())
    assert {"bias", "lsup", "dac", "detector", "c1", "c5", "caltone"} <= blocks
    assert "vdda_bias_mrsource" in paths["nets"]
    text = paths["file"].read_text()
    body = [line for line in text.splitlines() if not line.startswith(("*", ".subckt"))]
    assert not any(psrr.uses_vdda(line) for line in body)
    # the split children's ports line up with their instances
    filter_line = next(line for line in text.splitlines() if line.lower().startswith("xfilter"))
    assert "vdda_c1 vdda_c2 vdda_c3 vdda_c4 vdda_c5 vss biquad_paths" in filter_line


def test_split_refuses_an_unknown_block():
    assert psrr.block_nets("xupdone") == (["vdda_lsup"], None)
    text = ".subckt core a vdda vss\nXnew a vdda vss newcell\n.ends core\n"
    with pytest.raises(BenchError):
        psrr.split_subckt(text, "core", psrr.block_nets)


def test_split_needs_the_named_subckt():
    with pytest.raises(BenchError):
        psrr.split_subckt(".subckt other a vdda\nR1 a vdda 1k\n.ends\n", "core", lambda _: (["vdda_r1"], None))


# ripple in the whole bench


def test_whole_supply_is_plain_without_ripple():
    assert whole.supply(3.3) == "Vdda vdda 0 pwl(0 0 1u 3.3)"
    args = whole.arguments([])
    assert args.ripple_mv is None and args.phases == [0.0]


def test_whole_ripple_is_in_series_with_vdda():
    text = whole.supply(3.3, 10, 2.01, 180)
    assert "Vripple vdda vdda_clean sin(0 10m 2.01meg 0 0 180)" in text
    assert whole.arguments(["--ripple-mv", "10", "--ripple-mhz", "2.01", "--ripple-phase-deg", "0,90"]).phases == [0, 90]


@pytest.mark.parametrize("argv", [["--ripple-mv", "10"], ["--ripple-mv", "-1", "--ripple-mhz", "2"],
                                  ["--ripple-mv", "10", "--ripple-mhz", "2.01", "--ripple-phase-deg", "ninety"],
                                  ["--ripple-phase-deg", "0,90"]])
def test_whole_refuses_a_garbled_ripple(argv):
    with pytest.raises(SystemExit):
        whole.arguments(argv)


# noise referred to the input

def test_noise_known_answer_and_gain():
    # 1 uV across 100 Ohm is 10 nA at the output, 20 nA at the input through a gain of 0.5
    assert measure.input_noise_a_rms(1e-6, 100, 0.5j) == pytest.approx(20e-9)
    assert measure.input_noise_a_rms(1e-6, 100, 0.25) == pytest.approx(2 * measure.input_noise_a_rms(1e-6, 100, 0.5))


def test_tone_snr_known_answer():
    # a 0.5 uA peak sine is 0.354 uA rms, 20 dB above 35.4 nA rms
    assert measure.tone_snr_db(0.5e-6, 0.5e-6 / np.sqrt(2) / 10) == pytest.approx(20.0)
    assert measure.tone_snr_db(1e-6, 1e-8) == pytest.approx(measure.tone_snr_db(0.5e-6, 1e-8) + 6.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(float("nan"), 100, 1.0), (-1e-6, 100, 1.0), (1e-6, 0, 1.0), (1e-6, 100, 0.0)])
def test_noise_garbled_input_fails(args):
    with pytest.raises(MeasureError):
        measure.input_noise_a_rms(*args)


@pytest.mark.parametrize("args", [(0.0, 1e-8), (0.5e-6, 0.0), (0.5e-6, float("inf"))])
def test_snr_garbled_input_fails(args):
    with pytest.raises(MeasureError):
        measure.tone_snr_db(*args)


# the ripple bench's worst phase

@pytest.mark.parametrize("errors, phase, worst", [([1.1, -22.0, -45.4, 23.5], "180", -45.4),
                                                  ([23.5, -45.4, -22.0, 1.1], "90", -45.4),
                                                  ([0.5, -0.2, 0.7, -0.6], "180", 0.7)])
def test_whole_ripple_reports_the_worst_phase(monkeypatch, capsys, tmp_path, errors, phase, worst):
    table = dict(zip([0.0, 90.0, 180.0, 270.0], errors))
    monkeypatch.setattr(whole, "calibrate", lambda settings, folder, ripple: ([], int(ripple[2]), table[ripple[2]]))
    monkeypatch.setattr(whole.benchrun, "corner", lambda: {"dir": tmp_path})
    monkeypatch.setattr(whole, "COSIM", Path(__file__))
    monkeypatch.setattr(sys, "argv", ["whole.py", "--ripple-mv", "10", "--ripple-mhz", "2.01",
                                      "--ripple-phase-deg", "0,90,180,270"])
    whole.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["worst_phase_deg"] == phase
    assert float(printed["fo_error_pct"]) == pytest.approx(worst)
    assert printed["code"] == phase
