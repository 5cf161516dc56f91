#!/usr/bin/env python3
"""Bandpass centre and Q from an AC sweep, THD from a transient, for the aurtune benches."""
import argparse
import sys

import numpy as np

TARGET_HZ = 2.00e6
# fundamental of the +-1.5 uA square tone at n1
TONE_FUNDAMENTAL_A = 4 / np.pi * 1.5e-6


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file; any missing or unparsed line is an error."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                try:
                    values = [float(field) for field in line.split()]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
                if len(values) < count:
                    raise MeasureError(f"{path}:{number}: {len(values)} columns, need {count}")
                rows.append(values[:count])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def bandpass_centre(freq, response):
    """Centre frequency and Q of a bandpass response (complex or magnitude).

    The peak is refined on a parabola in log frequency and Q comes from the -3 dB points.
    A response must fall 12 dB from its peak at both ends of the sweep, rising about one decade a decade
    at the low end and falling at the high end, or it is not a bandpass.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.ndim != 1 or freq.shape != magnitude.shape or len(freq) < 8:
        raise MeasureError("frequency and response must be equal-length vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    peak_index = int(np.argmax(magnitude))
    peak = magnitude[peak_index]
    if peak <= 0:
        raise MeasureError("response is zero")
    if peak_index in (0, len(freq) - 1):
        raise MeasureError("peak at the edge of the sweep: not a bandpass")
    if magnitude[0] > peak / 4 or magnitude[-1] > peak / 4:
        raise MeasureError("response does not fall 12 dB on both sides: not a bandpass")
    low_slope = _slope(freq[:3], magnitude[:3])
    high_slope = _slope(freq[-3:], magnitude[-3:])
    if not (0.5 < low_slope < 1.5 and high_slope < -0.5):
        raise MeasureError(f"end slopes {low_slope:.2f} and {high_slope:.2f} decades a decade: not a bandpass")

    # parabolic peak in log frequency
    logf = np.log(freq[peak_index - 1:peak_index + 2])
    logm = np.log(magnitude[peak_index - 1:peak_index + 2])
    curvature = logm[0] - 2 * logm[1] + logm[2]
    if curvature < 0:
        step = logf[1] - logf[0]
        offset = 0.5 * (logm[0] - logm[2]) / curvature * step
        centre = float(np.exp(logf[1] + offset))
    else:
        centre = float(freq[peak_index])

    half_power = peak / np.sqrt(2)
    lower = _crossing(freq[:peak_index + 1][::-1], magnitude[:peak_index + 1][::-1], half_power)
    upper = _crossing(freq[peak_index:], magnitude[peak_index:], half_power)
    quality = float(np.sqrt(lower * upper) / (upper - lower))
    return centre, quality


def _slope(freq, magnitude):
    return float(np.polyfit(np.log10(freq), np.log10(np.maximum(magnitude, 1e-300)), 1)[0])


def _crossing(freq, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB point")
    index = below[0]
    f0, f1 = np.log(freq[index - 1]), np.log(freq[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return float(np.exp(f0 + (level - m0) / (m1 - m0) * (f1 - f0)))


def error_pct(centre, target=TARGET_HZ):
    return 100.0 * (centre - target) / target


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def at_frequency(freq, response, target):
    """The response at one frequency of the sweep, which must hold it within 1 ppm."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) == 0:
        raise MeasureError("frequency and response must be equal-length vectors")
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target:g} Hz in the sweep")
    value = response[index]
    if not np.isfinite(value):
        raise MeasureError(f"non-finite response at {target:g} Hz")
    return value


def psrr_ua_per_v(supply_current, gain):
    """Output current per volt of supply ripple over the input-to-output current gain, in uA/V at the input."""
    supply_current = np.asarray(supply_current)
    gain = np.asarray(gain)
    if not (np.all(np.isfinite(supply_current)) and np.all(np.isfinite(gain))):
        raise MeasureError("non-finite response")
    if np.any(np.abs(gain) == 0):
        raise MeasureError("zero gain")
    return 1e6 * np.abs(supply_current) / np.abs(gain)


def slope_per_pct(freq, transfer, centre=TARGET_HZ):
    """Complex derivative of a transfer against frequency in percent of centre, from the points either side.

    The nearest points below and above the centre must lie within 5% of it.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer)
    if freq.ndim != 1 or freq.shape != transfer.shape or len(freq) < 2:
        raise MeasureError("frequency and transfer must be equal-length vectors")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(transfer)):
        raise MeasureError("non-finite transfer")
    below = np.nonzero(freq < centre * (1 - 1e-9))[0]
    above = np.nonzero(freq > centre * (1 + 1e-9))[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError(f"no points on both sides of {centre:g} Hz")
    low, high = below[-1], above[0]
    if freq[low] < 0.95 * centre or freq[high] > 1.05 * centre:
        raise MeasureError("points either side of the centre are more than 5% away")
    span_pct = 100.0 * (freq[high] - freq[low]) / centre
    return complex((transfer[high] - transfer[low]) / span_pct)


def shift_pct_per_v(pair_per_v, slope, tone=TONE_FUNDAMENTAL_A):
    """Apparent fo shift in % per volt of ripple: the detector's input per volt over its input per % of fo.

    Ripple and tone can meet at any phase, so the magnitudes are taken (the worst phase).
    """
    pair_per_v = np.asarray(pair_per_v)
    if not (np.all(np.isfinite(pair_per_v)) and np.isfinite(slope)):
        raise MeasureError("non-finite response")
    if abs(slope) == 0 or tone <= 0:
        raise MeasureError("no detector slope")
    return np.abs(pair_per_v) / (abs(slope) * tone)


def input_noise_a_rms(output_volts_rms, sense_ohm, gain):
    """Output noise across the load's sense resistor, as input current through the gain at the centre."""
    if not (np.isfinite(output_volts_rms) and output_volts_rms >= 0):
        raise MeasureError(f"output noise {output_volts_rms} is not a finite rms value")
    if sense_ohm <= 0 or not np.isfinite(gain) or abs(gain) == 0:
        raise MeasureError("no sense resistor or no gain to refer the noise through")
    return float(output_volts_rms / sense_ohm / abs(gain))


def tone_snr_db(peak_a, noise_a_rms):
    """Ratio of a sine's rms to an rms noise, in dB."""
    if peak_a <= 0 or not (np.isfinite(noise_a_rms) and noise_a_rms > 0):
        raise MeasureError("tone and noise must be positive")
    return float(20 * np.log10(peak_a / np.sqrt(2) / noise_a_rms))


def thd_pct(time, signal, fundamental, harmonics=9):
    """THD of the last whole periods of a transient, resampled evenly before the FFT."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / fundamental
    periods = int((time[-1] - time[0]) / period)
    if periods < 2 or len(time) < 64:
        raise MeasureError("record shorter than two periods")
    periods = min(periods, 8)
    points = 64 * harmonics * periods
    start = time[-1] - periods * period
    even = np.linspace(start, time[-1], points, endpoint=False)
    samples = np.interp(even, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    base = spectrum[periods]
    if base <= 0:
        raise MeasureError("no fundamental")
    overtones = spectrum[[periods * order for order in range(2, harmonics + 1)]]
    return float(100.0 * np.sqrt(np.sum(overtones ** 2)) / base)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    centre = sub.add_parser("centre", help="wrdata of frequency, real, imaginary")
    centre.add_argument("path")
    centre.add_argument("--prefix", default="")
    distortion = sub.add_parser("thd", help="wrdata of time, signal")
    distortion.add_argument("path")
    distortion.add_argument("--fundamental", type=float, required=True)
    distortion.add_argument("--name", default="thd_pct")
    args = parser.parse_args(argv)
    try:
        if args.command == "centre":
            data = read_columns(args.path, 3)
            fo, quality = bandpass_centre(data[:, 0], data[:, 1] + 1j * data[:, 2])
            print(f"{args.prefix}fo_mhz = {fo / 1e6:.6f}")
            print(f"{args.prefix}fo_error_pct = {error_pct(fo):.4f}")
            print(f"{args.prefix}q = {quality:.4f}")
        else:
            data = read_columns(args.path, 2)
            print(f"{args.name} = {thd_pct(data[:, 0], data[:, 1], args.fundamental):.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
