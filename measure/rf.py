from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def read_wrdata(path):
    """Columns of an ngspice wrdata file as (x, [y1, y2, ...]); complex vectors give two columns each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise ValueError(f"{path}:{number} is not numeric") from error
    if not rows:
        raise ValueError(f"{path} is empty")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) < 2:
        raise ValueError(f"{path} has ragged or missing columns")
    table = _finite(rows, str(path))
    return table[:, 0], [table[:, column] for column in range(1, table.shape[1]) if column % 2]


def noise_figure_db(input_noise, source_ohm=100.0):
    """Noise figure in dB from the input-referred noise density (V/rtHz) of a .noise run
    whose source resistance source_ohm is noiseless, so the source counts at 290 K."""
    density = _finite(input_noise, "input noise")
    if np.any(density < 0) or not source_ohm > 0:
        raise ValueError("noise density and source resistance must be positive")
    factor = 1 + density ** 2 / (4 * BOLTZMANN * T0 * source_ohm)
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


def mixed_mode(s_single, frequency_hz, z0=50.0):
    """Differential two-port S (f x 2 x 2) from a single-ended four-port S (f x 4 x 4)
    with ports INP, INN, OUTP, OUTN in that order."""
    import skrf

    s = _finite(np.asarray(s_single, dtype=complex), "S-matrix")
    frequency = _finite(frequency_hz, "frequency")
    if s.ndim == 2:
        s = s[np.newaxis]
    frequency = np.atleast_1d(frequency)
    if s.shape[1:] != (4, 4) or s.shape[0] != frequency.size:
        raise ValueError(f"S-matrix of shape {s.shape} does not fit {frequency.size} frequencies x 4 x 4")
    # skrf pairs ports (0, 1) and (2, 3) as in+/in- and out+/out-, which is already this order
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    return network.s[:, :2, :2]


def rollett(s_two_port):
    """Rollett K and |Delta| of a two-port S (f x 2 x 2 or 2 x 2)."""
    s = _finite(np.asarray(s_two_port, dtype=complex), "S-matrix")
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.shape[1:] != (2, 2):
        raise ValueError(f"two-port S-matrix expected, got shape {s.shape}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise ValueError("S12 S21 is zero, K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * product)
    return k, delta


def mixed_mode_stability(s_single, frequency_hz, z0=50.0):
    """Least K and greatest |Delta| of the differential two-port over all frequencies given."""
    k, delta = rollett(mixed_mode(s_single, frequency_hz, z0))
    return float(np.min(k)), float(np.max(delta))


def input_impedance(s11, reference_ohm):
    """Impedance (ohm) of a port from its reflection against reference_ohm."""
    s = _finite(np.asarray(s11, dtype=complex), "S11")
    if not reference_ohm > 0:
        raise ValueError("the reference impedance must be positive")
    if np.any(np.abs(1 - s) < 1e-12):
        raise ValueError("S11 is 1, the port is open")
    return reference_ohm * (1 + s) / (1 - s)


def differential_input_ohm(s_single, frequency_hz, z0=50.0):
    """Differential input impedance (ohm) from Sdd11 of the mixed-mode two-port, whose reference is 2 z0."""
    return input_impedance(mixed_mode(s_single, frequency_hz, z0)[:, 0, 0], 2 * z0)


def _band(frequency_hz, values, low_hz, high_hz):
    frequency = _finite(frequency_hz, "frequency")
    data = _finite(values, "values")
    if frequency.shape != data.shape or frequency.ndim != 1:
        raise ValueError("frequency and values must be equal one-dimensional arrays")
    if not low_hz <= high_hz:
        raise ValueError("band edges are reversed")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    if not np.any(inside):
        raise ValueError("no point inside the band")
    return data[inside]


def gain_min_db(frequency_hz, gain_db, low_hz=5.15e9, high_hz=5.35e9):
    """Least gain (dB) from low_hz to high_hz, both included."""
    return float(np.min(_band(frequency_hz, gain_db, low_hz, high_hz)))


def s11_max_db(frequency_hz, s11_db, low_hz=5.15e9, high_hz=5.35e9):
    """Greatest input reflection (dB) from low_hz to high_hz, both included."""
    return float(np.max(_band(frequency_hz, s11_db, low_hz, high_hz)))



def noise_parameters(y, cy, temperature_k=T0):
    """Fmin (dB), Zopt (ohm) and Rn (ohm) of a two-port from its Y matrix and its short-circuit noise current
    correlation Cy (A^2/Hz, one-sided, as ngspice's .sp writes it), with the source's noise taken at temperature_k."""
    y = _finite(np.asarray(y, dtype=complex), "Y-matrix")
    cy = _finite(np.asarray(cy, dtype=complex), "Cy-matrix")
    if y.shape != (2, 2) or cy.shape != (2, 2):
        raise ValueError(f"two-port Y and Cy expected, got shapes {y.shape} and {cy.shape}")
    if y[1, 0] == 0:
        raise ValueError("Y21 is zero, the two-port has no gain to refer its noise through")
    if cy[0, 0].real <= 0 or cy[1, 1].real <= 0 or abs(cy[0, 1] - np.conj(cy[1, 0])) > 1e-6 * abs(cy).max():
        raise ValueError("Cy is not a positive Hermitian correlation matrix")

    # the output noise current referred to a series voltage and a shunt current at the input
    chain = np.array([[0, -1 / y[1, 0]], [1, -y[0, 0] / y[1, 0]]])
    ca = chain @ cy @ chain.conj().T
    four_kt = 4 * BOLTZMANN * temperature_k
    rn = ca[0, 0].real / four_kt
    correlation = ca[1, 0] / ca[0, 0]
    uncorrelated = (ca[1, 1].real - abs(ca[1, 0]) ** 2 / ca[0, 0].real) / four_kt
    if uncorrelated < 0:
        raise ValueError("Cy gives a negative uncorrelated noise conductance")
    gopt = np.sqrt(uncorrelated / rn + correlation.real ** 2)
    yopt = complex(gopt, -correlation.imag)
    fmin = 1 + 2 * rn * (correlation.real + gopt)
    return float(10 * np.log10(fmin)), 1 / yopt, float(rn)
