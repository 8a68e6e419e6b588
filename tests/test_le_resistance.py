import math

import pytest

from sweeps import le_resistance

W = 2 * math.pi * 5.2e9


def impedance(dc_ohms, frequency):
    series, resistor = le_resistance.loss_network(dc_ohms)
    w = 2 * math.pi * frequency
    z = dc_ohms + 1j * w * series
    if resistor is not None:
        shunt = 1j * w * le_resistance.SHUNT
        z += resistor * shunt / (resistor + shunt) if frequency else 0
    return z


@pytest.mark.parametrize("dc_ohms", [0.5, 0.8, 1.1])
def test_the_network_is_le_at_5g2_and_its_dc_resistance_at_dc(dc_ohms):
    assert impedance(dc_ohms, 5.2e9) == pytest.approx(1.56 + 1j * W * 0.476e-9, rel=1e-9)
    assert impedance(dc_ohms, 0.0) == pytest.approx(dc_ohms)
    # Q stays 10 at 5.2 GHz
    z = impedance(dc_ohms, 5.2e9)
    assert z.imag / z.real == pytest.approx(W * 0.476e-9 / 1.56)


def test_the_full_resistance_needs_no_network():
    assert le_resistance.loss_network(1.56) == (0.476e-9, None)


def test_a_dc_resistance_above_les_fails():
    with pytest.raises(ValueError):
        le_resistance.loss_network(2.0)


def test_the_changed_analog_netlist_keeps_both_sides_alike():
    text = le_resistance.analog_text(0.8)
    assert "rlep lepr lepx 0.8" in text and "rlen lenr lenx 0.8" in text
    assert "rlep lepr GND 1.56" not in text
