"""Tones in sampled transients: quadrature amplitudes, the 1 dB compression point and the third-order intercept."""

import math
from pathlib import Path

import numpy as np


class NoCompression(ValueError):
    """The gain never fell 1 dB below its small-signal value; greatest_db holds the most compression seen."""

    def __init__(self, small_signal_db, greatest_db):
        super().__init__(f"the gain fell at most {greatest_db:.3f} dB below its small-signal {small_signal_db:.3f} dB")
        self.small_signal_db = small_signal_db
        self.greatest_db = greatest_db


def read_waveforms(path, names):
    """Time and the named columns of a transient that wrdata wrote under wr_vecnames (columns 'time name' for
    each vector), with time strictly rising and equal for every vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = [word for name in names for word in ("time", name.lower())]
    if not lines or [word.lower() for word in lines[0]] != expected:
        raise ValueError(f"{path} does not begin with the columns {' '.join(expected)}")
    if len({len(words) for words in lines[1:]}) > 1:
        raise ValueError(f"{path} has ragged rows")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numeric") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise ValueError(f"{path} has missing rows or columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, np.newaxis]):
        raise ValueError(f"{path} has vectors on different time points")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has time points that do not rise")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


def paired(first, second, first_name, second_name):
    """Two equal one-dimensional arrays of two or more finite values."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise ValueError(f"{first_name} and {second_name} must be equal one-dimensional arrays of two or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{first_name} or {second_name} holds a non-finite value")
    return first, second


def quadrature(time, signal, frequency_hz, start, stop):
    """Complex amplitude (peak) of the component of signal at frequency_hz over [start, stop], by the trapezoid rule
    over the time points, the window's edges interpolated. The window must hold a whole number of half periods."""
    time, signal = paired(time, signal, "time", "signal")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time points do not rise")
    if not frequency_hz > 0 or not start < stop:
        raise ValueError("frequency must be positive and the window must not be empty")
    # a window may end on the last time point, written to fewer digits than the bench computes it
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    half_periods = 2 * (stop - start) * frequency_hz
    if abs(half_periods - round(half_periods)) > 1e-6 * half_periods:
        raise ValueError(f"the window holds {half_periods / 2:.6f} periods of {frequency_hz:g} Hz, not a whole number of half periods")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    if points.size - 1 < 8 * (stop - start) * frequency_hz:
        raise ValueError("fewer than eight time points a period in the window")
    values = np.interp(points, time, signal)
    product = values * np.exp(-2j * math.pi * frequency_hz * points)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(points))
    return 2 * integral / (stop - start)


def gain_db(input_amplitude, output_amplitude):
    if input_amplitude == 0 or not math.isfinite(abs(input_amplitude)) or not math.isfinite(abs(output_amplitude)):
        raise ValueError("gain needs a finite non-zero input amplitude")
    return 20 * math.log10(abs(output_amplitude) / abs(input_amplitude))


def available_dbm(emf_volts, source_ohm=100.0):
    """Available power of a source whose emf has the peak amplitude emf_volts."""
    if not emf_volts > 0 or not source_ohm > 0:
        raise ValueError("emf and source resistance must be positive")
    return 10 * math.log10(emf_volts ** 2 / (8 * source_ohm) / 1e-3)


def emf_volts(level_dbm, source_ohm=100.0):
    if not math.isfinite(level_dbm) or not source_ohm > 0:
        raise ValueError("level must be finite and source resistance positive")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (level_dbm / 10))


def compression_point(levels_dbm, gains_db):
    """Small-signal gain (at the lowest level) and the level at which the gain first falls 1 dB below it, by
    linear interpolation between the two levels around that point. Raises NoCompression if it never does."""
    levels, gains = paired(levels_dbm, gains_db, "levels", "gains")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("a level is given twice")
    small_signal = float(gains[0])
    target = small_signal - 1
    below = np.nonzero(gains < target)[0]
    if below.size == 0:
        raise NoCompression(small_signal, float(small_signal - np.min(gains)))
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return small_signal, float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def intercept_dbm(tone_dbm, fundamental_amplitudes, product_amplitudes):
    """Input third-order intercept from one level: each product (2f1-f2, 2f2-f1) with its nearer tone (f1, f2),
    IIP3 = P_tone + (P_fundamental - P_product) / 2, averaged over the two products."""
    if len(fundamental_amplitudes) != 2 or len(product_amplitudes) != 2:
        raise ValueError("two fundamentals (f1, f2) and two products (2f1-f2, 2f2-f1) are needed")
    if not math.isfinite(tone_dbm):
        raise ValueError("tone level is not finite")
    intercepts = [tone_dbm + gain_db(product, fundamental) / 2
                  for fundamental, product in zip(fundamental_amplitudes, product_amplitudes)]
    return sum(intercepts) / 2


def product_slope(fundamental_db, product_db):
    """Rise of the third-order products against the fundamental between two levels, in dB per dB (3 for a cubic)."""
    if len(fundamental_db) != 2 or len(product_db) != 2:
        raise ValueError("two levels are needed")
    if not all(math.isfinite(value) for value in (*fundamental_db, *product_db)):
        raise ValueError("a level is not finite")
    rise = fundamental_db[1] - fundamental_db[0]
    if rise == 0:
        raise ValueError("the fundamental is equal at both levels")
    return (product_db[1] - product_db[0]) / rise


def settled_gain_db(gains_db, window_s, still_db=1e-3):
    """Gain that a drifting gain approaches, from its values over three consecutive windows of window_s each, for a
    drift that decays as one exponential: G3 - d2^2 / (d2 - d1), with d1 = G2 - G1 and d2 = G3 - G2 (Aitken's
    extrapolation). Returns the settled gain and the drift's time constant (0 when the drift is under still_db).
    A drift that does not shrink from window to window, or changes sign, fails."""
    if len(gains_db) != 3:
        raise ValueError("three windows are needed")
    first, second, third = (float(gain) for gain in gains_db)
    if not all(math.isfinite(gain) for gain in (first, second, third)) or not window_s > 0:
        raise ValueError("the gains must be finite and the window positive")
    earlier, later = second - first, third - second
    if abs(earlier) < still_db and abs(later) < still_db:
        return third, 0.0
    ratio = later / earlier if earlier != 0 else math.inf
    if not 0 < ratio < 0.95:
        raise ValueError(f"the gain drifts by {earlier:+.4f} and then {later:+.4f} dB, not as one decaying exponential")
    return third - later ** 2 / (later - earlier), -window_s / math.log(ratio)
