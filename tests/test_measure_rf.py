import math

import numpy as np
import pytest

from measure import rf

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FOUR_K_T0_100 = 4 * 1.380649e-23 * 290.0 * 100.0


def test_noise_figure_of_source_noise_alone_is_3_db():
    # input noise equal to the 100 ohm source's own at 290 K doubles the noise
    assert rf.noise_figure_db(math.sqrt(FOUR_K_T0_100)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_of_half_source_noise():
    assert rf.noise_figure_db(math.sqrt(0.5 * FOUR_K_T0_100)) == pytest.approx(1.7609, abs=1e-4)
    assert rf.noise_figure_db(math.sqrt(0.5 * FOUR_K_T0_100 / 2), source_ohm=50.0) == pytest.approx(1.7609, abs=1e-4)


def test_noise_figure_reads_wrdata():
    frequency, (density,) = rf.read_wrdata(CASES / "noise_wrdata.txt")
    assert frequency[1] == 5.2e9
    assert rf.noise_figure_db(density)[1] == pytest.approx(10 * math.log10(1 + 8.9e-10 ** 2 / FOUR_K_T0_100))


def differential_amplifier(s11, s21, s12, s22):
    # single-ended four-port of a purely differential two-port, typed out by hand
    # (ports INP, INN, OUTP, OUTN), so that the test does not lean on skrf's own order
    block = lambda value: 0.5 * value * np.array([[1, -1], [-1, 1]])
    s = np.zeros((4, 4), complex)
    s[:2, :2] = block(s11)
    s[:2, 2:] = block(s12)
    s[2:, :2] = block(s21)
    s[2:, 2:] = block(s22)
    return s


def test_mixed_mode_recovers_the_differential_two_port():
    single = differential_amplifier(0.2 - 0.1j, 5.0 + 1.0j, 0.01j, 0.3)
    s = rf.mixed_mode(single, [5.2e9])[0]
    assert s[0, 0] == pytest.approx(0.2 - 0.1j)
    assert s[1, 0] == pytest.approx(5.0 + 1.0j)
    assert s[0, 1] == pytest.approx(0.01j)
    assert s[1, 1] == pytest.approx(0.3)


def test_mixed_mode_sign_follows_the_output_pair():
    single = differential_amplifier(0.0, 5.0, 0.01, 0.0)
    swapped = single[:, [0, 1, 3, 2]][[0, 1, 3, 2], :]
    assert rf.mixed_mode(swapped, [5.2e9])[0, 1, 0] == pytest.approx(-5.0)


def test_rollett_of_matched_attenuator():
    # matched 6 dB attenuator: K = (1 + a^4) / (2 a^2), |Delta| = a^2
    k, delta = rf.rollett(np.array([[0, 0.5], [0.5, 0]]))
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_stability_picks_least_k_and_greatest_delta_in_both_orders():
    first = differential_amplifier(0.0, 0.5, 0.5, 0.0)
    second = differential_amplifier(0.0, 0.25, 0.25, 0.0)
    for pair, k_expected in (((first, second), 2.125), ((second, first), 2.125)):
        k_min, delta_max = rf.mixed_mode_stability(np.array(pair), [1e9, 2e9])
        assert k_min == pytest.approx(k_expected)
        assert delta_max == pytest.approx(0.25)


def test_input_impedance_from_reflection():
    z = np.array([30 - 20j, 100, 250 + 40j, -8 + 3j])
    assert rf.input_impedance((z - 100) / (z + 100), 100) == pytest.approx(z)
    assert rf.input_impedance(0, 50) == pytest.approx(50)


def test_differential_input_of_two_shunt_resistors_is_their_sum():
    # 25 ohm from each input pin to ground, with a differential path to the output so that the four-port is whole
    single = differential_amplifier(0.0, 5.0, 0.01, 0.0)
    single[0, 0] = single[1, 1] = (25 - 50) / (25 + 50)
    single[0, 1] = single[1, 0] = 0
    z = rf.differential_input_ohm(np.array([single, single]), [1e9, 2e9])
    assert z == pytest.approx([50, 50])


def test_differential_input_follows_sdd11():
    z = 12.5 - 40j
    sdd11 = (z - 100) / (z + 100)
    single = differential_amplifier(sdd11, 5.0, 0.01, 0.2)
    assert rf.differential_input_ohm(single, [5.2e9])[0] == pytest.approx(z)


def test_gain_min_in_both_orders_and_band_edges():
    frequency = np.array([5.0e9, 5.15e9, 5.25e9, 5.35e9, 5.5e9])
    assert rf.gain_min_db(frequency, [1.0, 19.0, 20.0, 18.0, 2.0]) == 18.0
    assert rf.gain_min_db(frequency, [1.0, 18.0, 20.0, 19.0, 2.0]) == 18.0


def test_s11_max_in_both_orders():
    frequency = np.array([5.0e9, 5.15e9, 5.25e9, 5.35e9, 5.5e9])
    assert rf.s11_max_db(frequency, [-3.0, -12.0, -20.0, -14.0, -2.0]) == -12.0
    assert rf.s11_max_db(frequency, [-3.0, -14.0, -20.0, -12.0, -2.0]) == -12.0


@pytest.mark.parametrize("call", [
    lambda: rf.noise_figure_db([]),
    lambda: rf.noise_figure_db([float("nan")]),
    lambda: rf.noise_figure_db("garbled"),
    lambda: rf.read_wrdata(CASES / "missing.txt"),
    lambda: rf.read_wrdata(CASES / "garbled_wrdata.txt"),
    lambda: rf.mixed_mode(np.zeros((1, 3, 3)), [1e9]),
    lambda: rf.mixed_mode(np.full((1, 4, 4), np.inf), [1e9]),
    lambda: rf.rollett(np.zeros((2, 2))),
    lambda: rf.gain_min_db([1e9, 2e9], [10.0, 12.0]),
    lambda: rf.gain_min_db([5.2e9], [float("inf")]),
    lambda: rf.s11_max_db([5.2e9, 5.3e9], [-12.0]),
    lambda: rf.input_impedance(1.0, 100),
    lambda: rf.input_impedance(0.5, 0),
    lambda: rf.input_impedance([float("nan")], 100),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# 60 npn13G2 units at 2.5 mA, VCE 0.7 V, 27 C, 5.2 GHz: ngspice's .sp with noise gave NFmin 0.30294 dB,
# Sopt 0.49169 + j0.48531 (Zopt 52.92 + j98.26 ohm) and Rn 8.2810 ohm, all at the circuit's 300.15 K
UNITS_Y = [[2.1526228962e-04 + 1.0044028321e-02j, -2.912816649e-05 - 3.690151246e-03j],
           [8.8862580538e-02 - 5.363474345e-03j, 8.1047185856e-05 + 6.2289751648e-03j]]
UNITS_CY = [[3.1146672107e-24, -3.472435406e-25 + 2.6360051607e-23j],
            [-3.472435406e-25 - 2.636005161e-23j, 1.0878761632e-21]]


def test_noise_parameters_agree_with_ngspice():
    nfmin, zopt, rn = rf.noise_parameters(UNITS_Y, UNITS_CY, temperature_k=300.15)
    assert nfmin == pytest.approx(0.30294, abs=1e-4)
    assert zopt.real == pytest.approx(52.916, abs=0.01)
    assert zopt.imag == pytest.approx(98.260, abs=0.01)
    assert rn == pytest.approx(8.2810, abs=1e-3)


def test_noise_parameters_at_290_k():
    # the same noise against a cooler source: Zopt stays, Rn and Fmin - 1 scale by 300.15 / 290
    nfmin, zopt, rn = rf.noise_parameters(UNITS_Y, UNITS_CY)
    assert zopt.real == pytest.approx(52.916, abs=0.01)
    assert rn == pytest.approx(8.2810 * 300.15 / 290, abs=1e-3)
    assert 10 ** (nfmin / 10) - 1 == pytest.approx((10 ** (0.30294 / 10) - 1) * 300.15 / 290, rel=1e-3)


def test_shunt_capacitance_moves_only_the_optimum_susceptance():
    # a lossless shunt at the input leaves Gopt, Fmin and Rn and subtracts its susceptance from Bopt
    susceptance = 2 * math.pi * 5.2e9 * 330e-15
    shunted = np.array(UNITS_Y) + np.array([[1j * susceptance, 0], [0, 0]])
    bare = rf.noise_parameters(UNITS_Y, UNITS_CY)
    loaded = rf.noise_parameters(shunted, UNITS_CY)
    assert loaded[0] == pytest.approx(bare[0], abs=1e-9)
    assert loaded[2] == pytest.approx(bare[2])
    assert (1 / loaded[1]).real == pytest.approx((1 / bare[1]).real)
    assert (1 / loaded[1]).imag == pytest.approx((1 / bare[1]).imag - susceptance)


def test_noise_parameters_refuse_bad_input():
    with pytest.raises(ValueError):
        rf.noise_parameters(UNITS_Y, [[1e-24, 0], [0, 1e-21, 0]])
    with pytest.raises(ValueError):
        rf.noise_parameters([[1, 0], [0, 1]], UNITS_CY)
    with pytest.raises(ValueError):
        rf.noise_parameters(UNITS_Y, [[-1e-24, 0], [0, 1e-21]])
    with pytest.raises(ValueError):
        rf.noise_parameters(UNITS_Y, [[float("nan"), 0], [0, 1e-21]])
    with pytest.raises(ValueError):
        rf.noise_parameters(UNITS_Y, [[1e-24, 1e-23], [1e-23j, 1e-21]])
