import math

import numpy as np
import pytest

from sweeps import compression

F = compression.FREQUENCY


def staircase(levels_db, dwell, settled_db, drift_db, tau, points_per_period=48):
    """Waves of a sweep whose transducer gain at each level starts drift_db above settled_db and decays with tau;
    the port sits at half the emf less 1 dB."""
    time = np.arange(0, len(levels_db) * dwell, 1 / F / points_per_period)
    time = np.append(time, len(levels_db) * dwell)
    index = np.minimum((time // dwell).astype(int), len(levels_db) - 1)
    since = time - index * dwell
    emf_amplitude = np.array([compression.tones.emf_volts(level) for level in levels_db])[index]
    gain_db = np.array(settled_db)[index] + np.array(drift_db)[index] * np.exp(-since / tau)
    carrier = np.sin(2 * math.pi * F * time)
    emf = emf_amplitude * carrier
    mixer = 0.5 * emf_amplitude * 10 ** (gain_db / 20) * carrier
    port = 0.5 * emf * 10 ** (-1 / 20)
    return time, port, mixer, emf


def test_each_level_settles_to_its_own_gain():
    levels = [-40, -10, -4]
    time, port, mixer, emf = staircase(levels, 30e-9, [18.8, 18.2, 17.6], [0.0, 0.5, -0.4], 20e-9)
    gains, lasts, port_gains, unsettled = compression.level_table(time, port, mixer, emf, levels, 30e-9)
    assert gains == pytest.approx([18.8, 18.2, 17.6], abs=2e-3)
    # the last window alone is still off by a tenth of the drift or more
    assert abs(lasts[1] - 18.2) > 0.05 and abs(lasts[2] - 17.6) > 0.04
    assert port_gains[1] == pytest.approx(lasts[1] + 1, abs=2e-3)
    assert unsettled == []


def test_a_level_whose_drift_grows_keeps_its_last_window():
    levels = [-40, -10]
    time, port, mixer, emf = staircase(levels, 30e-9, [18.8, 18.2], [0.0, 0.3], -60e-9)
    gains, lasts, _, unsettled = compression.level_table(time, port, mixer, emf, levels, 30e-9)
    assert unsettled == [-10]
    assert gains[1] == lasts[1]
