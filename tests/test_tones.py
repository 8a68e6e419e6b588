import math
import pathlib

import numpy as np
import pytest

from measure import tones

CASES = pathlib.Path(__file__).parent / "cases"
F1, F2 = 5.19e9, 5.21e9


def uneven_time(stop, frequency_hz=5.2e9, seed=3):
    # steps between a 100th and a 40th of a period in random order, rougher than a transient's with its
    # greatest step at a 64th
    generator = np.random.default_rng(seed)
    period = 1 / frequency_hz
    steps = period * generator.uniform(1 / 100, 1 / 40, size=int(stop / period * 100) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + period]


def dbm(amplitude, ohm=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def two_tone_cubic(amplitude, a1=10.0, a3=-2.0):
    time = uneven_time(60e-9)
    x = amplitude * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time + 0.7))
    return time, a1 * x + a3 * x ** 3


def products(time, signal):
    window = (10e-9, 60e-9)
    return ([abs(tones.quadrature(time, signal, frequency, *window)) for frequency in (F1, F2)],
            [abs(tones.quadrature(time, signal, frequency, *window)) for frequency in (2 * F1 - F2, 2 * F2 - F1)])


def test_quadrature_of_a_sum_of_sines():
    time = uneven_time(20e-9)
    signal = (0.3 * np.cos(2 * math.pi * 5.2e9 * time + 0.4) + 0.02 * np.sin(2 * math.pi * 10.4e9 * time)
              + 0.05 * np.cos(2 * math.pi * 15.6e9 * time) + 0.01)
    component = tones.quadrature(time, signal, 5.2e9, 5e-9, 15e-9)
    assert abs(component) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(component) == pytest.approx(0.4, abs=1e-3)
    assert abs(tones.quadrature(time, signal, 10.4e9, 5e-9, 15e-9)) == pytest.approx(0.02, rel=1e-2)
    assert abs(tones.quadrature(time, signal, 15.6e9, 5e-9, 15e-9)) == pytest.approx(0.05, rel=1e-2)


def test_two_tones_and_small_products_are_apart_in_50_ns():
    time = uneven_time(60e-9)
    signal = (0.1 * np.cos(2 * math.pi * F1 * time) + 0.1 * np.cos(2 * math.pi * F2 * time + 1.0)
              + 3e-4 * np.cos(2 * math.pi * (2 * F1 - F2) * time) + 1e-3 * np.sin(2 * math.pi * (2 * F2 - F1) * time))
    fundamentals, (lower, upper) = products(time, signal)
    assert fundamentals == pytest.approx([0.1, 0.1], rel=1e-3)
    assert lower == pytest.approx(3e-4, rel=2e-2)
    assert upper == pytest.approx(1e-3, rel=2e-2)


def test_gain_of_a_known_pair():
    assert tones.gain_db(0.01, 0.1) == pytest.approx(20.0)
    assert tones.gain_db(0.1, 0.01) == pytest.approx(-20.0)
    assert tones.gain_db(-0.01j, 0.1) == pytest.approx(20.0)


def test_available_power_of_the_100_ohm_source():
    assert tones.available_dbm(8.9443e-3) == pytest.approx(-40.0, abs=1e-3)
    assert tones.emf_volts(0.0) == pytest.approx(math.sqrt(0.8))
    assert tones.available_dbm(tones.emf_volts(-17.3)) == pytest.approx(-17.3)


def test_intercept_of_a_cubic():
    # A_IP3^2 = 4/3 |a1/a3| = 20/3 V^2, so 18.239 dBm in 50 ohm; at a twentieth of that amplitude the products
    # are 52 dB under the tones, and the fundamental's own compression moves the intercept by 0.03 dB
    a1, a3 = 10.0, -2.0
    intercept = math.sqrt(4 / 3 * a1 / -a3)
    assert dbm(intercept) == pytest.approx(18.239, abs=1e-3)
    amplitude = intercept / 20
    fundamentals, product_list = products(*two_tone_cubic(amplitude, a1, a3))
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    assert fundamentals == pytest.approx([abs(fundamental)] * 2, rel=1e-3)
    assert product_list == pytest.approx([abs(product)] * 2, rel=1e-2)
    found = tones.intercept_dbm(dbm(amplitude), fundamentals, product_list)
    assert found == pytest.approx(dbm(amplitude) + 10 * math.log10(abs(fundamental / product)), abs=0.01)
    assert found == pytest.approx(dbm(intercept), abs=0.05)


def test_products_of_a_cubic_rise_three_times_as_fast():
    levels = [products(*two_tone_cubic(amplitude)) for amplitude in (0.04, 0.08)]
    fundamental_db = [20 * math.log10(found[0][0]) for found in levels]
    product_db = [20 * math.log10(found[1][0]) for found in levels]
    assert tones.product_slope(fundamental_db, product_db) == pytest.approx(3.0, abs=0.05)
    assert tones.product_slope(fundamental_db[::-1], product_db[::-1]) == pytest.approx(3.0, abs=0.05)


def test_intercept_averages_the_two_products():
    # lower product 40 dB and upper 20 dB under their tones: 20 and 10 dB above a 0 dBm tone
    assert tones.intercept_dbm(0.0, [1.0, 1.0], [0.01, 0.1]) == pytest.approx(15.0)
    assert tones.intercept_dbm(0.0, [1.0, 1.0], [0.1, 0.01]) == pytest.approx(15.0)
    assert tones.intercept_dbm(-30.0, [1.0, 0.1], [0.001, 0.0001]) == pytest.approx(0.0)


def test_compression_point_of_a_cubic():
    # gain of one tone through a1 x + a3 x^3 falls 1 dB where A^2 = 0.145 * 4/3 |a1/a3|
    a1, a3 = 10.0, -2.0
    levels = np.arange(-40.0, 20.0, 0.25)
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (levels / 10))
    gains = 20 * np.log10(np.abs(a1 + 0.75 * a3 * amplitudes ** 2))
    amplitude_1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / -a3)
    small_signal, p1db = tones.compression_point(levels, gains)
    assert small_signal == pytest.approx(20.0, abs=1e-3)
    assert p1db == pytest.approx(dbm(amplitude_1db), abs=0.02)
    assert p1db == pytest.approx(18.239 - 9.64, abs=0.05)


def test_compression_point_interpolates_in_either_order():
    levels = [-40.0, -20.0, -10.0, 0.0]
    gains = [20.0, 19.8, 19.5, 18.5]
    assert tones.compression_point(levels, gains) == (20.0, pytest.approx(-5.0))
    assert tones.compression_point(levels[::-1], gains[::-1]) == (20.0, pytest.approx(-5.0))
    assert tones.compression_point([-10.0, -40.0, 0.0, -20.0], [19.5, 20.0, 18.5, 19.8]) == (20.0, pytest.approx(-5.0))


def test_compression_point_takes_the_first_fall():
    levels = [-40.0, -30.0, -20.0, -10.0, 0.0]
    gains = [20.0, 18.0, 19.5, 17.0, 16.0]
    assert tones.compression_point(levels, gains)[1] == pytest.approx(-35.0)
    assert tones.compression_point(levels[::-1], gains[::-1])[1] == pytest.approx(-35.0)


def test_no_compression_reports_the_greatest():
    with pytest.raises(tones.NoCompression) as caught:
        tones.compression_point([-40.0, -20.0, 0.0], [20.0, 20.3, 19.4])
    assert caught.value.greatest_db == pytest.approx(0.6)
    assert caught.value.small_signal_db == 20.0


def test_reads_a_written_transient_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    rows = "".join(f" {t:.12e} {0.5 * t:.12e} {t:.12e} {-t:.12e}\n" for t in time)
    path = tmp_path / "tones.txt"
    path.write_text(" time port time mixer\n" + rows)
    found_time, (port, mixer) = tones.read_waveforms(path, ("port", "mixer"))
    assert found_time == pytest.approx(time)
    assert port == pytest.approx(0.5 * time)
    assert mixer == pytest.approx(-time)
    path.write_text(" time mixer time port\n" + rows)
    _, (mixer, port) = tones.read_waveforms(path, ("mixer", "port"))
    assert mixer == pytest.approx(0.5 * time)
    assert port == pytest.approx(-time)


@pytest.mark.parametrize("text", [
    " time port time mixer\n 0.0 1.0 0.0 1.0\n 2e-9 1.0 2e-9 1.0\n 1e-9 1.0 1e-9 1.0\n",
    " time port time mixer\n 0.0 1.0 0.0 1.0\n 1e-9 1.0 2e-9 1.0\n",
    " time port time mixer\n 0.0 1.0 0.0 1.0\n 1e-9 x 1e-9 1.0\n",
    " time port time mixer\n 0.0 1.0 0.0 1.0\n 1e-9 1.0 1e-9\n",
    " time port time mixer\n 0.0 1.0 0.0 1.0\n 1e-9 nan 1e-9 1.0\n",
    " time mixer time port\n 0.0 1.0 0.0 1.0\n 1e-9 1.0 1e-9 1.0\n",
    " 0.0 1.0 0.0 1.0\n 1e-9 1.0 1e-9 1.0\n",
    " time port time mixer\n",
    "",
])
def test_bad_transient_file_raises(tmp_path, text):
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        tones.read_waveforms(path, ("port", "mixer"))


@pytest.mark.parametrize("call", [
    lambda: tones.read_waveforms(CASES / "missing.txt", ("port", "mixer")),
    lambda: tones.read_waveforms(CASES / "garbled_wrdata.txt", ("port", "mixer")),
    lambda: tones.quadrature([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], 1.0, 0.0, 1.0),
    lambda: tones.quadrature(uneven_time(20e-9), np.zeros(3), 5.2e9, 5e-9, 15e-9),
    lambda: tones.quadrature(*(lambda t: (t, np.cos(t)))(uneven_time(20e-9)), 5.2e9, 5e-9, 25e-9),
    lambda: tones.quadrature(*(lambda t: (t, np.cos(t)))(uneven_time(20e-9)), 5.2e9, 5e-9, 14.9e-9),
    lambda: tones.quadrature(*(lambda t: (t, np.cos(t)))(uneven_time(20e-9)), 52e9, 5e-9, 15e-9),
    lambda: tones.quadrature(*(lambda t: (t, np.where(t > 1e-8, np.nan, 0.0)))(uneven_time(20e-9)), 5.2e9, 5e-9, 15e-9),
    lambda: tones.gain_db(0.0, 1.0),
    lambda: tones.available_dbm(0.0),
    lambda: tones.compression_point([-40.0], [20.0]),
    lambda: tones.compression_point([-40.0, -40.0, 0.0], [20.0, 20.0, 18.0]),
    lambda: tones.compression_point([-40.0, 0.0], [20.0, float("nan")]),
    lambda: tones.compression_point([-40.0, 0.0], [20.0]),
    lambda: tones.intercept_dbm(-30.0, [1.0, 1.0], [0.001]),
    lambda: tones.intercept_dbm(-30.0, [1.0, 1.0], [0.0, 0.001]),
    lambda: tones.product_slope([-10.0, -10.0], [-60.0, -54.0]),
    lambda: tones.product_slope([-10.0], [-60.0]),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_window_may_end_on_the_last_point_as_written():
    time = uneven_time(10e-9)
    time = time[time < 10e-9]
    time = np.append(time, 10e-9)
    signal = np.cos(2 * math.pi * 5.2e9 * time)
    assert abs(tones.quadrature(time, signal, 5.2e9, 5 * 1e-9, 5 * 2.0000000000000002e-09)) == pytest.approx(1.0, rel=1e-3)


def window_means(settled, step, tau, window, starts):
    # the mean of settled + step e^(-t / tau) over [t0, t0 + window]
    return [settled + step * tau / window * (math.exp(-start / tau) - math.exp(-(start + window) / tau)) for start in starts]


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_settled_gain_of_an_exponential_drift(step):
    gains = window_means(18.1, step, 20e-9, 7.5e-9, [7.5e-9, 15e-9, 22.5e-9])
    settled, tau = tones.settled_gain_db(gains, 7.5e-9)
    assert settled == pytest.approx(18.1, abs=1e-9)
    assert tau == pytest.approx(20e-9, rel=1e-9)
    # the last window alone would be off by more than a tenth of the step
    assert abs(gains[-1] - 18.1) > 0.1 * abs(step)


def test_settled_gain_of_a_still_gain():
    assert tones.settled_gain_db([18.2, 18.2004, 18.2001], 7.5e-9) == (18.2001, 0.0)


@pytest.mark.parametrize("gains", [[18.0, 17.9, 17.8], [18.0, 17.9, 17.95], [18.0, 17.9, 17.7], [18.0, float("nan"), 17.8],
                                   [18.0, 17.9]])
def test_settled_gain_refuses_other_drifts(gains):
    with pytest.raises(ValueError):
        tones.settled_gain_db(gains, 7.5e-9)
