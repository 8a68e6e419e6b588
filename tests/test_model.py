import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import iv

from model import lna_model as m

F = 5.2e9
W = 2 * math.pi * F


def textbook(gm=0.1, c_be=600e-15, le=0.5e-9, tank_ohm=400.0):
    """A lossless degenerated stage: the base sees 1/(jwC) + jwLE + gm LE / C, and LB tunes it out at f."""
    core = m.Core(F, y_be=1j * W * c_be, y_b0=0j, y_e0=0j, gm=gm + 0j, alpha=1 + 0j, y_mu=0j, y_out=1 / tank_ohm + 0j)
    real = gm * le / c_be
    # series resonance of the loop with a huge coupling capacitor, and a tank tuned to f with a lossless inductor
    lb = (1 / (W * c_be) - W * le) / W
    lt = 1e-9
    c_tank = 1 / (W ** 2 * lt)
    passives = m.Passives(lb=lb, r_lb=0, le=le, r_le=0, c_cc=1.0, r_cc=0, lt=lt, r_lt=0,
                          c_couple=1.0, c_mixer=1e-21, r_mixer=1e12, source_ohm=real)
    core = m.Core(F, core.y_be, 0j, 0j, core.gm, 1 + 0j, 0j, 1 / tank_ohm + 1j * W * c_tank - 1j * W * 1e-21)
    return core, passives, real


def test_degenerated_stage_match_and_gain():
    core, passives, real = textbook()
    assert real == pytest.approx(83.33, rel=1e-3)
    z = m.input_impedance(core, passives)
    assert z.real == pytest.approx(real, rel=1e-6)
    assert abs(z.imag) < 1e-6 * real
    assert m.input_reflection_db(core, passives) < -80
    # v_out / v_port = gm / (jwC) * R_tank / Z_in at resonance
    expected = 0.1 / (W * 600e-15) * 400 / real
    assert abs(m.gain(core, passives)) == pytest.approx(expected, rel=1e-6)
    assert m.gain_db(core, passives) == pytest.approx(20 * math.log10(expected), abs=1e-6)


def test_gain_scales_with_the_tank_and_not_with_twice_gm():
    core, passives, _ = textbook(tank_ohm=400)
    doubled, _, _ = textbook(tank_ohm=800)
    assert m.gain_db(doubled, passives) - m.gain_db(core, passives) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_half_circuit_elements_round_trip():
    core, _, _ = textbook()
    core = m.Core(F, 1e-3 + 0.02j, 2e-4 + 8e-3j, 3e-5 + 9e-3j, 0.088 - 0.005j, 0.97 - 0.18j, 1e-4 + 2.5e-3j, 3e-3 + 2.7e-2j)
    y = np.array([
        [core.y_be + core.y_b0, -core.y_be, 0],
        [-(core.y_be + core.gm), core.y_be + core.gm + core.y_e0, 0],
        [core.alpha * (core.gm - core.y_mu), -core.alpha * core.gm, core.y_out],
    ])
    again = m.Core.from_admittance(F, y)
    for name in ("y_be", "y_b0", "y_e0", "gm", "alpha", "y_mu", "y_out"):
        assert getattr(again, name) == pytest.approx(getattr(core, name), rel=1e-12)


def test_noise_figure_of_the_tank_alone_and_an_input_loss():
    core, passives, real = textbook()
    bias = m.Bias(collector_a=1e-12, temperature_k=290, dc_conductance=1e-12, headroom_v=1, beta=1e12)
    # only the tank's 400 ohm is noisy: F - 1 = 4kT R / (4kT Rs |G / 2|^2) with the port at half the emf
    tank = 400 / (real * abs(m.gain(core, passives)) ** 2 / 4)
    assert m.noise_figure_db(core, passives, bias) == pytest.approx(10 * math.log10(1 + tank), abs=1e-4)
    # a series loss r at the input, at 290 K, adds r / Rs to F
    lossy = m.Passives(**{**passives.__dict__, "r_lb": 0.1 * real})
    per_emf = abs(m.response(core, lossy)[2])
    expected = 1 + 0.1 + 400 / (real * per_emf ** 2)
    assert m.noise_figure_db(core, lossy, bias) == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_junction_compression_limits():
    # a junction on a fixed voltage expands as 2 I1(x) / x; one whose current is held compresses as 2 I1 / (x I0)
    for x in (0.5, 1.0, 3.0):
        assert m.junction_compression(x, 0) == pytest.approx(2 * iv(1, x) / x, rel=1e-9)
        assert m.junction_compression(x, 1e9) == pytest.approx(2 * iv(1, x) / (x * iv(0, x)), rel=1e-6)
    # between them the DC current solves r = I0(x) exp(-k (r - 1))
    k, x = 1.5, 2.0
    ratio = brentq(lambda r: math.log(r) - math.log(iv(0, x)) + k * (r - 1), 0.5, 10)
    assert m.junction_compression(x, k) == pytest.approx(ratio * 2 * iv(1, x) / (x * iv(0, x)), rel=1e-8)


@pytest.mark.parametrize("k0, k2", [(0.5, 0j), (3.0, 0j), (1.2, 2.0 + 0.5j), (0.0, 1.0 + 0j)])
def test_small_drive_against_the_volterra_coefficient(k0, k2):
    # 1 + (x^2 / 8) (1 - 2 k0 / (1 + k0) - k2 / (1 + k2)) for a small drive
    x = 0.02
    expected = x ** 2 / 8 * (1 - 2 * k0 / (1 + k0) - k2 / (1 + k2))
    assert m.junction_compression(x, k0, k2) - 1 == pytest.approx(expected, rel=2e-3)


def test_limiter():
    assert m.limiter_gain(0.5) == 1
    # a one-sided clip at half the amplitude keeps half the sine and the symmetric clip's share of the other half
    assert m.limiter_gain(2) == pytest.approx(0.5 + (math.pi / 6 + 0.5 * math.sqrt(0.75)) / math.pi, rel=1e-12)
    assert m.limiter_gain(1e9) == pytest.approx(0.5, abs=1e-6)
    assert m.limiter_gain(4) < m.limiter_gain(2)


def test_intercept_of_a_bare_junction():
    """With no feedback at all, the exponential's cubic gives a junction intercept of 2 sqrt(2) VT a tone."""
    core, passives, _ = textbook(le=1e-15)
    passives = m.Passives(**{**passives.__dict__, "le": 1e-18, "source_ohm": 50.0})
    bias = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=2.5e-3 / (m.BOLTZMANN * 300 / m.CHARGE) * (1 - 1e-12),
                  headroom_v=10, beta=1e9)
    core_2f = m.Core(2 * F, 1j * 2 * W * 600e-15, 0j, 0j, 0.1 + 0j, 1 + 0j, 0j, 1e-3 + 0j)
    core_spacing = m.Core(20e6, 1j * 2 * math.pi * 20e6 * 600e-15, 0j, 0j, 0.1 + 0j, 1 + 0j, 0j, 1e-3 + 0j)
    base, emitter, _ = m.response(core, passives)
    per_emf = abs(base - emitter)
    vt = bias.thermal_voltage
    expected = 10 * math.log10((2 * math.sqrt(2) * vt / per_emf) ** 2 / 200 * 1e3)
    assert m.iip3_dbm(core, passives, bias, core_2f, core_spacing) == pytest.approx(expected, abs=0.05)


def resistive_stage(r_base, r_emitter, beta, frequency=1e3):
    """A junction at low frequency with gm = IC / VT, its base conductance gm / beta, a base resistance as its
    source and an emitter resistance, and no capacitance that matters."""
    bias = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.01, headroom_v=1, beta=beta)
    w = 2 * math.pi * frequency
    core = m.Core(frequency, y_be=bias.g1 / beta + 1j * w * 1e-18, y_b0=0j, y_e0=0j, gm=bias.g1 + 0j, alpha=1 + 0j,
                  y_mu=0j, y_out=1e-3 + 0j)
    passives = m.Passives(lb=1e-18, r_lb=0, le=1e-18, r_le=r_emitter, c_cc=1e3, r_cc=0, lt=1e-9, r_lt=0,
                          c_couple=1e-12, c_mixer=1e-15, r_mixer=1e3, source_ohm=r_base)
    return core, passives, bias


@pytest.mark.parametrize("r_base, r_emitter, beta", [(5e3, 2.0, 100), (500.0, 10.0, 400), (1e-6, 5.0, 1e6)])
def test_even_order_share_of_a_resistive_stage(r_base, r_emitter, beta):
    """The junction's own even-order current returns through RE (1 + 1 / beta) + RB / beta, as k / (1 + k)."""
    core, passives, bias = resistive_stage(r_base, r_emitter, beta)
    k = bias.g1 * (r_emitter * (1 + 1 / beta) + r_base / beta)
    assert m.even_order_share(core, passives, bias) == pytest.approx(k / (1 + k), rel=1e-6)


def test_intercept_takes_the_return_at_the_tone_spacing():
    """Only the spacing's return differs between the two cases, so the intercepts differ by the factor
    1 - 2 k / (1 + k) of g3: k = 0.5 gives 1/3 and 4.77 dB (a sign slip would give -2.2 dB, a lost 2 +1.8 dB)."""
    core, passives, _ = textbook(le=1e-15)
    passives = m.Passives(**{**passives.__dict__, "le": 1e-18, "source_ohm": 50.0})
    bias = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.01, headroom_v=10, beta=1e9)
    # nothing returns at 2f: the emitter is shorted to ground there
    core_2f = m.Core(2 * F, 1j * 2 * W * 600e-15, 0j, 1e6 + 0j, 0.1 + 0j, 1 + 0j, 0j, 1e-3 + 0j)
    passives = m.Passives(**{**passives.__dict__, "r_le": 0.5 / bias.g1})
    w = 2 * math.pi * 20e6
    degenerated = m.Core(20e6, bias.g1 / bias.beta + 1j * w * 1e-18, 0j, 0j, bias.g1 + 0j, 1 + 0j, 0j, 1e-3 + 0j)
    # the same core with its emitter shorted to ground at the spacing, so that nothing returns
    bare = m.Core(20e6, bias.g1 / bias.beta + 1j * w * 1e-18, 0j, 1e6 + 0j, bias.g1 + 0j, 1 + 0j, 0j, 1e-3 + 0j)
    assert m.even_order_share(degenerated, passives, bias) == pytest.approx(1 / 3, rel=1e-6)
    assert abs(m.even_order_share(bare, passives, bias)) < 1e-6
    with_return = m.iip3_dbm(core, passives, bias, core_2f, degenerated)
    without = m.iip3_dbm(core, passives, bias, core_2f, bare)
    assert with_return - without == pytest.approx(10 * math.log10(3), abs=0.02)


def test_p1db_falls_with_less_headroom():
    core, passives, _ = textbook()
    passives = m.Passives(**{**passives.__dict__, "source_ohm": 50.0})
    wide = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.04, headroom_v=1.0, beta=300)
    narrow = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.04, headroom_v=0.5, beta=300)
    # half the swing is 6 dB less output, so about 6 dB less input where the limit sets the point
    difference = m.p1db_dbm(core, passives, wide) - m.p1db_dbm(core, passives, narrow)
    assert 4 < difference < 6.5


def test_mode_errors_and_worst_in_both_orders():
    resistances = {"nominal": 10e3, "low": 10e3 * 2.5 / 1.5, "high": 10e3 * 2.5 / 3.5}
    targets = {"low": 1.5e-3, "nominal": 2.5e-3, "high": 3.5e-3}
    errors = m.mode_errors_pct(resistances, 0.8, 300, 2.5e-3, targets)
    assert errors["nominal"] == pytest.approx(0, abs=1e-9)
    # the low mode's VBE is VT ln(0.6) lower, so its current falls short by about VT ln(0.6) / VBE
    vt = m.BOLTZMANN * 300 / m.CHARGE
    assert errors["low"] == pytest.approx(100 * vt * math.log(0.6) / 0.8, rel=0.05)
    assert errors["high"] > 0
    assert m.worst(errors) == m.worst(dict(reversed(list(errors.items()))))
    assert m.worst({"a": -3.0, "b": 2.0}) == ("a", 3.0)
    assert m.worst({"b": 2.0, "a": -3.0}) == ("a", 3.0)


@pytest.mark.parametrize("bad", [float("nan"), None])
def test_missing_or_garbled_parameters_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        m.Bias(collector_a=bad, temperature_k=300, dc_conductance=0.04, headroom_v=1, beta=300)
    with pytest.raises((ValueError, TypeError)):
        m.Passives(lb=1e-9, r_lb=bad, le=1e-9, r_le=1, c_cc=1e-12, r_cc=0, lt=1e-9, r_lt=1, c_couple=2e-12,
                   c_mixer=1.5e-13, r_mixer=2e3)


def test_garbled_admittance_fails():
    with pytest.raises(ValueError):
        m.Core.from_admittance(F, np.ones((2, 3)))
    with pytest.raises(ValueError):
        m.Core.from_admittance(F, np.full((3, 3), np.nan))
    with pytest.raises(TypeError):
        m.Bias(collector_a=2.5e-3, temperature_k=300, headroom_v=1, beta=300)
    with pytest.raises(ValueError):
        m.mode_errors_pct({"nominal": 1e4}, 0.8, 300, 2.5e-3, {"nominal": 2.5e-3, "low": 1.5e-3})


def test_differential_pair_of_equal_and_unequal_halves():
    core, passives, real = textbook()
    gain, reflection = m.differential([(core, passives), (core, passives)])
    assert gain == pytest.approx(m.gain_db(core, passives), abs=1e-9)
    assert reflection < -80
    # a half with twice the tank gives the mean transfer over the summed impedance, in either order
    doubled, _, _ = textbook(tank_ohm=800)
    one = m.differential([(core, passives), (doubled, passives)])
    other = m.differential([(doubled, passives), (core, passives)])
    assert one == pytest.approx(other)
    assert one[0] == pytest.approx(m.gain_db(core, passives) + 20 * math.log10(1.5), abs=1e-6)
    with pytest.raises(ValueError):
        m.differential([(core, passives)])


def test_side_emf_of_a_100_ohm_source():
    # a floating 100 ohm source of 2 V peak emf has 2^2 / (8 x 100) = 5 mW available, and each side carries 1 V
    assert m.side_emf(5e-3, 100.0) == pytest.approx(1.0, rel=1e-12)
    assert m.side_emf(5e-3 / 4, 100.0) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(ValueError):
        m.side_emf(0.0)
    with pytest.raises(ValueError):
        m.side_emf(float("nan"))


def test_transducer_gain_against_the_port_gain():
    core, passives, real = textbook()
    # matched, the port sits at half the emf, so both gains agree
    assert 20 * math.log10(abs(m.transducer_gain(core, passives))) == pytest.approx(m.gain_db(core, passives), abs=1e-9)
    # from a source of 3 x Zin the port carries 2 Zin / (Zin + 3 Zin) = half of what a matched source puts there
    mismatched = m.Passives(**{**passives.__dict__, "source_ohm": 3 * real})
    ratio = abs(m.transducer_gain(core, mismatched)) / abs(m.gain(core, mismatched))
    assert ratio == pytest.approx(2 * real / (real + 3 * real), rel=1e-6)


def cubic_compression(k):
    """Compression in dB of a1 x + a3 x^3 with a1 = 1 and a3 = -k, driven by a sine of amplitude A = 10^(level/20)."""
    def compression_at(level):
        amplitude_squared = 10 ** (level / 10)
        return -20 * math.log10(1 - 0.75 * k * amplitude_squared)
    return compression_at


@pytest.mark.parametrize("k", [1.0, 4.0])
def test_level_at_compression_of_a_cubic(k):
    # 1 - 3/4 k A^2 = 10^(-1/20) gives A^2 = 0.14500 / k
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / (3 * k))
    assert expected == pytest.approx(10 * math.log10(0.14500 / k), abs=1e-3)
    assert m.level_at_compression(cubic_compression(k), 1.0, -40, 5) == pytest.approx(expected, abs=0.01)
    # half a dB lies 2.9 dB lower for a cubic
    half = m.level_at_compression(cubic_compression(k), 0.5, -40, 5)
    assert expected - half == pytest.approx(10 * math.log10((1 - 10 ** (-1 / 20)) / (1 - 10 ** (-0.5 / 20))), abs=0.02)


def test_level_at_compression_fails_when_out_of_reach():
    with pytest.raises(ValueError):
        m.level_at_compression(lambda level: 0.0, 1.0)
    with pytest.raises(ValueError):
        m.level_at_compression(cubic_compression(1.0), -1.0)
    with pytest.raises(ValueError):
        m.level_at_compression(lambda level: 2.0, 1.0)


def test_small_drive_gain_is_the_transducer_gain():
    core, passives, _ = textbook()
    passives = m.Passives(**{**passives.__dict__, "source_ohm": 50.0})
    bias = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.04, headroom_v=1.0, beta=300)
    gain, _ = m.large_signal_gain(core, passives, bias, 1e-10)
    assert gain == pytest.approx(abs(m.transducer_gain(core, passives)), rel=1e-6)
    assert m.compression_db(core, passives, bias, -10) > m.compression_db(core, passives, bias, -20) > 0


def chain(trip_code=10.3, tracking=None, **changes):
    step = 20e-6
    values = dict(zero_a=3.3e-3 - trip_code * step, step_a=step, half_lsb=0.5, trip_a=3.3e-3, designed_trip_a=3.3e-3,
                  beta=1e12, tracking={"p": 1.0, "n": 1.0} if tracking is None else tracking, ratio=0.75, target_a=2.475e-3)
    return m.TrimChain(**(values | changes))


def test_search_ends_below_the_trip_and_half_rounds_it():
    terms = m.trim_errors_pct(chain(10.3))
    assert terms["code"] == 10
    # code 10 and half a step against a trip at 10.3 steps: +0.2 steps of 20 uA over 3.3 mA
    assert terms["quantization_pct"] == pytest.approx(100 * 0.2 * 20e-6 / 3.3e-3, rel=1e-6)
    assert m.trim_errors_pct(chain(10.9))["quantization_pct"] == pytest.approx(-100 * 0.4 * 20e-6 / 3.3e-3, rel=1e-6)
    assert m.trim_errors_pct(chain(40.0))["code"] == 31
    assert m.trim_errors_pct(chain(-2.0))["code"] == 0


def test_quantization_stays_within_half_a_step():
    bound = 100 * 0.5 * 20e-6 / 3.3e-3
    for trip_code in np.linspace(0.01, 30.99, 311):
        terms = m.trim_errors_pct(chain(trip_code))
        assert abs(terms["quantization_pct"]) <= bound * (1 + 1e-9)
        assert terms["code"] == math.floor(trip_code)


def test_trim_terms_add_up_and_worse_side_in_both_orders():
    terms = m.trim_errors_pct(chain(10.5, tracking={"p": 1.01, "n": 0.97}, trip_a=3.3e-3 * 1.002, beta=400))
    assert terms["comparator_offset_pct"] == pytest.approx(0.2, rel=1e-9)
    assert terms["base_share_pct"] == pytest.approx(100 * ((1 + 1 / 400) ** 2 - 1), rel=1e-9)
    expected = (1.002 * (1 + 1 / 400) ** 2 * (1 + terms["quantization_pct"] / 100) * 0.97 - 1) * 100
    assert terms["side_n_pct"] == pytest.approx(expected, rel=1e-9)
    assert m.worse_side_pct(terms)[0] == "n"
    swapped = m.trim_errors_pct(chain(10.5, tracking={"n": 1.01, "p": 0.97}, trip_a=3.3e-3 * 1.002, beta=400))
    assert m.worse_side_pct(swapped)[0] == "p"
    assert m.worse_side_pct({"side_p_pct": 2.0, "side_n_pct": -3.0}) == ("n", -3.0)
    assert m.worse_side_pct({"side_n_pct": -3.0, "side_p_pct": 2.0}) == ("n", -3.0)


def test_garbled_trim_chain_fails():
    with pytest.raises(ValueError):
        chain(step_a=float("nan"))
    with pytest.raises(ValueError):
        chain(tracking={})
    with pytest.raises(ValueError):
        chain(half_lsb=1.5)
    with pytest.raises(ValueError):
        chain(trip_a=None)
    with pytest.raises(ValueError):
        m.worse_side_pct({"code": 3})


def test_trip_code_in_both_directions():
    assert m.trip_code(chain(10.3)) == pytest.approx(10.3, abs=1e-6)
    assert m.trip_code(chain(29.07)) == pytest.approx(29.07, abs=1e-6)
    assert m.trip_code(chain(10.3, trip_a=3.3e-3 * 1.01)) > m.trip_code(chain(10.3)) > m.trip_code(chain(10.3, trip_a=3.3e-3 * 0.99))


def exponential_law(collector_a=2.5e-3, temperature_k=300, beta=1e9, internal_ohm=0.0, base_ohm=0.0, emitter_ohm=0.0):
    """The law of an ideal junction whose emitter current is IC (1 + 1/beta), optionally behind an internal emitter
    resistance, tabulated against the voltage at its terminals as the model bench tabulates the drawn core's."""
    vt = m.BOLTZMANN * temperature_k / m.CHARGE
    junction = np.linspace(-0.4, 0.4, 8001)
    collector = collector_a * np.exp(junction / vt)
    emitter = collector * (1 + 1 / beta)
    return m.JunctionLaw(volts=tuple(junction + internal_ohm * emitter), emitter_a=tuple(emitter),
                         base_a=tuple(collector / beta), operating_a=collector_a * (1 + 1 / beta), base_ohm=base_ohm,
                         emitter_ohm=emitter_ohm), vt


def test_law_of_an_exponential_against_the_bessel_limits():
    # on a fixed voltage the fundamental grows as 2 I1(x) / x; with the mean current held it falls as 2 I1 / (x I0)
    law, vt = exponential_law()
    held, _ = exponential_law(emitter_ohm=1e6)
    for x in (0.5, 1.0, 3.0):
        assert law.collector_slope() == pytest.approx(2.5e-3 / vt, rel=1e-5)
        assert m.law_compression(law, x * vt).real == pytest.approx(2 * iv(1, x) / x, rel=1e-5)
        assert m.law_compression(held, x * vt).real == pytest.approx(2 * iv(1, x) / (x * iv(0, x)), rel=1e-4)


def test_law_balance_takes_the_base_current_through_rb():
    # RB times the base current's rise moves the junction as RB / beta on the emitter current would, and solves
    # r = I0(x) exp(-k (r - 1)) with k = IC RB / (beta VT)
    beta, rb, x = 100.0, 3000.0, 2.0
    law, vt = exponential_law(beta=beta, base_ohm=rb)
    k = 2.5e-3 * rb / (beta * vt)
    ratio = brentq(lambda r: math.log(r) - math.log(iv(0, x)) + k * (r - 1), 0.5, 10)
    assert m.law_compression(law, x * vt).real == pytest.approx(ratio * 2 * iv(1, x) / (x * iv(0, x)), rel=1e-4)


def test_law_with_an_internal_emitter_resistance():
    # the terminals see gm / (1 + gm r), and the same terminal drive compresses less than the bare junction's
    law, vt = exponential_law(internal_ohm=4.0)
    bare, _ = exponential_law()
    gm = 2.5e-3 / vt
    assert law.collector_slope() == pytest.approx(gm / (1 + gm * 4.0), rel=1e-4)
    assert abs(m.law_compression(law, 2 * vt)) < abs(m.law_compression(bare, 2 * vt))
    assert abs(1 - m.law_compression(law, 3 * vt)) < abs(1 - m.law_compression(bare, 3 * vt))


def test_law_path_matches_the_exponential_path_for_an_exponential_law():
    core, passives, _ = textbook()
    passives = m.Passives(**{**passives.__dict__, "source_ohm": 50.0})
    bias = m.Bias(collector_a=2.5e-3, temperature_k=300, dc_conductance=0.04, headroom_v=1.0, beta=1e9)
    law, _ = exponential_law(emitter_ohm=bias.dc_resistance)
    for level in (-20, -10, -5):
        assert m.compression_db(core, passives, bias, level, law=law) == pytest.approx(
            m.compression_db(core, passives, bias, level), abs=2e-4)


def test_law_refuses_a_drive_outside_it_and_garbled_tables():
    law, vt = exponential_law()
    with pytest.raises(ValueError):
        m.law_compression(law, 0.5)
    with pytest.raises(ValueError):
        m.JunctionLaw(volts=(0.1, 0.2, 0.15), emitter_a=(1e-3, 2e-3, 3e-3), base_a=(1e-6,) * 3, operating_a=2e-3,
                      base_ohm=0, emitter_ohm=0)
    with pytest.raises(ValueError):
        m.JunctionLaw(volts=(0.1, 0.2, 0.3), emitter_a=(1e-3, 2e-3, 3e-3), base_a=(1e-6,) * 3, operating_a=5e-3,
                      base_ohm=0, emitter_ohm=0)
