"""Half-circuit model of the inductively degenerated cascode: gain, match, noise, compression, IIP3 and mode bias."""

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
# the 1 dB point of a gain in amplitude
ONE_DB = 10 ** (-1 / 20)


def _check(instance):
    for field in fields(instance):
        value = getattr(instance, field.name)
        if value is None or not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ValueError(f"{type(instance).__name__}.{field.name} is missing or not finite ({value!r})")


@dataclass(frozen=True)
class Passives:
    """One side's lumped elements outside the core, and the source and mixer load that it sees."""
    lb: float
    r_lb: float
    le: float
    r_le: float
    c_cc: float
    r_cc: float
    lt: float
    r_lt: float
    c_couple: float
    c_mixer: float
    r_mixer: float
    source_ohm: float = 50.0

    def __post_init__(self):
        _check(self)
        if min(self.lb, self.le, self.c_cc, self.lt, self.c_couple, self.c_mixer, self.r_mixer, self.source_ohm) <= 0:
            raise ValueError("inductors, capacitors and the source and mixer resistances must be positive")


@dataclass(frozen=True)
class Core:
    """One side of the core at one frequency, as a hybrid-pi with the cascode:
    y_be base to emitter (the junction, CEX and their wiring), y_b0 base to ground (collector-base and wiring),
    y_e0 emitter to ground, gm the input units' transconductance, alpha the cascode's current gain, y_mu the
    collector-base admittance whose current the cascode passes to the output, y_out the core's own tank-node admittance."""
    frequency: float
    y_be: complex
    y_b0: complex
    y_e0: complex
    gm: complex
    alpha: complex
    y_mu: complex
    y_out: complex

    def __post_init__(self):
        _check(self)
        if self.frequency <= 0 or self.y_be.imag <= 0 or self.gm.real <= 0:
            raise ValueError("the core needs a positive frequency, base-emitter susceptance and transconductance")

    @classmethod
    def from_admittance(cls, frequency, y):
        """Elements from a half circuit's admittance y (3 x 3, ports base, emitter, output), differential or common-mode."""
        y = np.asarray(y, dtype=complex)
        if y.shape != (3, 3) or not np.all(np.isfinite(y)):
            raise ValueError(f"the half-circuit admittance must be a finite 3 x 3 matrix, not {y.shape}")
        y_be = -y[0, 1]
        gm = -y[1, 0] - y_be
        alpha = -y[2, 1] / gm
        return cls(frequency=float(frequency), y_be=y_be, y_b0=y[0, 0] - y_be, y_e0=y[1, 1] - y_be - gm, gm=gm,
                   alpha=alpha, y_mu=-(y[2, 0] + y[2, 1]) / alpha, y_out=y[2, 2])


@dataclass(frozen=True)
class Bias:
    """The side's DC state: collector current, temperature, the DC conductance from a voltage in series with the
    junction to the collector current (the bias network's feedback), the output's room to swing down from VDD
    before the cascodes' collector current falls (their knee), and the current gain at DC."""
    collector_a: float
    temperature_k: float
    dc_conductance: float
    headroom_v: float
    beta: float

    def __post_init__(self):
        _check(self)
        if min(self.collector_a, self.temperature_k, self.headroom_v, self.beta) <= 0:
            raise ValueError("bias current, temperature, headroom and current gain must be positive")
        if not 0 < self.dc_conductance < self.collector_a / self.thermal_voltage:
            raise ValueError("the DC conductance must lie between zero and the junction's own IC/VT")

    @property
    def thermal_voltage(self):
        return BOLTZMANN * self.temperature_k / CHARGE

    @property
    def g1(self):
        return self.collector_a / self.thermal_voltage

    @property
    def dc_resistance(self):
        """Resistance in series with the junction at DC: RB over beta, LE's and the wiring's resistance."""
        return 1 / self.dc_conductance - 1 / self.g1


# passive branches

def omega(frequency):
    return 2 * math.pi * frequency


def source_branch(passives, frequency):
    """Source resistance, coupling capacitor and base inductor in series, up to the core's base."""
    w = omega(frequency)
    return passives.source_ohm + passives.r_cc + 1 / (1j * w * passives.c_cc) + passives.r_lb + 1j * w * passives.lb


def emitter_branch(passives, frequency):
    return passives.r_le + 1j * omega(frequency) * passives.le


def mixer_admittance(passives, frequency):
    """The mixer's input (c_mixer in parallel with r_mixer) behind its coupling capacitor."""
    w = omega(frequency)
    shunt = 1 / passives.r_mixer + 1j * w * passives.c_mixer
    series = 1j * w * passives.c_couple
    return series * shunt / (series + shunt)


def mixer_division(passives, frequency):
    w = omega(frequency)
    series = 1j * w * passives.c_couple
    return series / (series + 1 / passives.r_mixer + 1j * w * passives.c_mixer)


def tank_admittance(core, passives):
    w = omega(core.frequency)
    return core.y_out + 1 / (passives.r_lt + 1j * w * passives.lt) + mixer_admittance(passives, core.frequency)


# nodal equations of the half circuit: base, emitter, output

def node_matrix(core, passives, gm_factor=1.0):
    """Admittance matrix of the nodes B, E, O with the source branch to ground at B, LE at E and the tank at O.
    gm_factor scales the transconductance, as the junction's large-signal drive does."""
    f = core.frequency
    gm = core.gm * gm_factor
    y_source = 1 / source_branch(passives, f)
    y_emitter = 1 / emitter_branch(passives, f)
    return np.array([
        [y_source + core.y_b0 + core.y_be, -core.y_be, 0],
        [-(core.y_be + gm), core.y_be + gm + core.y_e0 + y_emitter, 0],
        [core.alpha * (gm - core.y_mu), -core.alpha * gm, tank_admittance(core, passives)],
    ], dtype=complex)


def response(core, passives, emf=1.0, injected=(0, 0, 0), gm_factor=1.0):
    """Node voltages for a source emf (a side's share) and currents injected into B, E and O."""
    currents = np.array(injected, dtype=complex) + np.array([emf / source_branch(passives, core.frequency), 0, 0])
    return np.linalg.solve(node_matrix(core, passives, gm_factor), currents)


def half_port(core, passives, gm_factor=1.0):
    """The half circuit seen from its pin: impedance v_port / i and transfer v_mix / i."""
    base, _, output = response(core, passives, gm_factor=gm_factor)
    current = (1 - base) / source_branch(passives, core.frequency)
    return (1 - passives.source_ohm * current) / current, output * mixer_division(passives, core.frequency) / current


def input_impedance(core, passives):
    return half_port(core, passives)[0]


def gain(core, passives, gm_factor=1.0):
    """v_mix / v_port of one half circuit, the specification's gain for a symmetric pair, as a complex ratio."""
    impedance, transfer = half_port(core, passives, gm_factor)
    return transfer / impedance


def gain_db(core, passives):
    return 20 * math.log10(abs(gain(core, passives)))


def input_reflection_db(core, passives):
    z = input_impedance(core, passives)
    return 20 * math.log10(abs((z - passives.source_ohm) / (z + passives.source_ohm)))


def differential(halves):
    """Gain and input reflection at the 100 ohm port of two half circuits [(core, passives), ...]. The floating
    source drives one current through both inputs in series, so the impedances and the transfers add."""
    if len(halves) != 2:
        raise ValueError(f"a differential pair has two halves, not {len(halves)}")
    ports = [half_port(core, passives) for core, passives in halves]
    impedance = sum(port[0] for port in ports)
    transfer = sum(port[1] for port in ports)
    source = sum(passives.source_ohm for _, passives in halves)
    return 20 * math.log10(abs(transfer / impedance)), 20 * math.log10(abs((impedance - source) / (impedance + source)))


# noise

def noise_figure_db(core, passives, bias):
    """Noise figure at the mixer input with the source's noise at 290 K and every other source at the bias's
    temperature: the loss of LB and LE, the real part of the junction branch taken as base resistance, base and
    collector shot noise, and the tank's loss. The cascode, RB and the coupling capacitor's loss are left out."""
    f = core.frequency
    kt = BOLTZMANN * bias.temperature_k
    base_resistance = (1 / core.y_be).real
    y_emitter = 1 / emitter_branch(passives, f)

    def output_for(injected):
        return response(core, passives, emf=0, injected=injected)[2]

    # each source as (output per unit, its one-sided density)
    sources = {
        "source": (response(core, passives)[2], 4 * BOLTZMANN * T0 * passives.source_ohm),
        "base inductor loss": (response(core, passives)[2], 4 * kt * passives.r_lb),
        # a series voltage in the emitter branch drives the emitter node through the branch's admittance
        "emitter inductor loss": (output_for((0, y_emitter, 0)), 4 * kt * passives.r_le),
        # a series voltage in the base, between the base node and the junction, acts across y_be
        "base resistance": (output_for((core.y_be, -core.y_be - core.gm, core.alpha * core.gm)), 4 * kt * base_resistance),
        "base shot": (output_for((1, -1, 0)), 2 * CHARGE * bias.collector_a / bias.beta),
        "collector shot": (output_for((0, 1, -core.alpha)), 2 * CHARGE * bias.collector_a),
        "tank loss": (output_for((0, 0, 1)), 4 * kt * tank_admittance(core, passives).real),
    }
    source_power = abs(sources["source"][0]) ** 2 * sources["source"][1]
    total = sum(abs(transfer) ** 2 * density for transfer, density in sources.values())
    return 10 * math.log10(total / source_power)


# large signal: the input junction

def junction_compression(x, dc_resistance_gain, second_harmonic_gain=0j, points=64):
    """Fundamental transconductance of the junction, driven at x VT, over its small-signal value, from a balance of
    its exponential current at DC, f and 2f. The bias network answers the rectified current through its DC series
    resistance (k0 = g1 R_dc) and the second harmonic through the return path at 2f (k2, with k2 / (1 + k2) = g1 H(2f),
    see even_order_share); higher harmonics are left out."""
    if x < 1e-6:
        return 1.0 + 0j
    phase = 2 * np.pi * np.arange(points) / points
    shift, second = 0.0, 0j
    for _ in range(500):
        current = np.exp(shift + x * np.cos(phase) + (second * np.exp(2j * phase)).real)
        mean = current.mean()
        harmonic = 2 * (current * np.exp(-2j * phase)).mean()
        # each constraint's slope is about the mean current, which gives a Newton-like step
        shift_step = (shift + dc_resistance_gain * (mean - 1)) / (1 + dc_resistance_gain * mean)
        second_step = (second + second_harmonic_gain * harmonic) / (1 + second_harmonic_gain * mean)
        if abs(shift_step) < 1e-13 and abs(second_step) < 1e-13:
            return 2 * (current * np.exp(-1j * phase)).mean() / x
        shift -= shift_step
        second -= second_step
    raise ValueError(f"the junction's balance did not settle at x = {x:.3f}")


def limiter_gain(ratio):
    """Describing function of an output that clips on its downward swing only, for a drive of ratio times the room
    below it. The tank lets the node rise above VDD, so the upper half of the swing stays whole."""
    if ratio <= 1:
        return 1.0
    inverse = 1 / ratio
    return 0.5 + (math.asin(inverse) + inverse * math.sqrt(1 - inverse ** 2)) / math.pi


def feedback_impedance(core, passives):
    """Junction voltage lost per unit of current injected through the junction, with gm held at zero: the loop
    that the junction's own fundamental current closes through the degeneration."""
    base, emitter, _ = response(core, passives, emf=0, injected=(0, 1, 0), gm_factor=0)
    return -(base - emitter)


def junction_transimpedance(core, passives, beta):
    """Junction voltage lost per unit of an even-order collector current of the junction (the second-order
    Volterra kernel's return path). The current enters the emitter from the collector, its base share 1/beta
    leaves the base, and the whole linear half circuit answers it, the junction's own gm included."""
    base, emitter, _ = response(core, passives, emf=0, injected=(-1 / beta, 1 + 1 / beta, 0))
    return emitter - base


def even_order_share(core, passives, bias):
    """g1 H, the part of the junction's even-order current that comes back as junction voltage; for a plain
    impedance Z in the junction's loop it is k / (1 + k) with k = g1 Z. The core must be the common-mode half
    circuit at the product's frequency, since the even-order products of a differential drive are common-mode."""
    return bias.g1 * junction_transimpedance(core, passives, bias.beta)


def side_emf(available_w, source_ohm=100.0):
    """Peak emf of one side's share (half the differential emf) of a floating source with this available power."""
    if not available_w > 0 or not source_ohm > 0:
        raise ValueError("available power and source resistance must be positive")
    return math.sqrt(2 * source_ohm * available_w)


def transducer_gain(core, passives, gm_factor=1.0):
    """v_mix over half the source emf, the gain against the available power, as a complex ratio. For a symmetric
    pair the differential emf is twice a side's and the mixer voltage twice a side's, so the ratio is 2 v_mix / e."""
    _, _, output = response(core, passives, emf=1.0, gm_factor=gm_factor)
    return 2 * output * mixer_division(passives, core.frequency)


@dataclass(frozen=True)
class JunctionLaw:
    """One side's input units as the drive sees them: their emitter and base DC currents against the base-emitter
    voltage at the core's ports (volts rising), from a DC sweep of the drawn core with the emitters grounded and the
    HBTs' self-heating off, the side's emitter current at the operating point, and the DC resistances in series with
    the junction, the base resistor RB and the emitter's path to ground (LE's and the wiring's). The law holds the
    kit model's ideality, emitter and base resistances and high injection, which an exponential of IC / VT leaves
    out. Self-heating is off because the kit's thermal time constant (rth cth, about 5 ns a unit) holds each unit's
    temperature through a 5.2 GHz cycle; the law is then centred where it carries the operating current."""
    volts: tuple
    emitter_a: tuple
    base_a: tuple
    operating_a: float
    base_ohm: float
    emitter_ohm: float

    def __post_init__(self):
        volts, emitter, base = (np.asarray(values, dtype=float) for values in (self.volts, self.emitter_a, self.base_a))
        if volts.ndim != 1 or volts.size < 3 or emitter.shape != volts.shape or base.shape != volts.shape:
            raise ValueError("the junction law needs three or more points of voltage, emitter and base current")
        if not all(np.all(np.isfinite(values)) for values in (volts, emitter, base)):
            raise ValueError("the junction law holds a value that is not finite")
        if np.any(np.diff(volts) <= 0) or np.any(emitter <= 0) or np.any(np.diff(emitter) <= 0):
            raise ValueError("the junction law needs rising voltages and positive, rising emitter currents")
        if not emitter[0] < self.operating_a < emitter[-1]:
            raise ValueError(f"the operating current {self.operating_a!r} A lies outside the junction law")
        if not (math.isfinite(self.base_ohm) and math.isfinite(self.emitter_ohm)) or min(self.base_ohm, self.emitter_ohm) < 0:
            raise ValueError("the base and emitter DC resistances must be finite and not negative")

    @property
    def centre_v(self):
        """Base-emitter voltage at which the law carries the operating current."""
        return float(np.interp(math.log(self.operating_a), np.log(self.emitter_a), self.volts))

    def _within(self, volts):
        volts = np.asarray(volts, dtype=float)
        if volts.min() < self.volts[0] or volts.max() > self.volts[-1]:
            raise ValueError(f"the junction's drive ({volts.min():.3f} to {volts.max():.3f} V) leaves its law "
                             f"({self.volts[0]:.3f} to {self.volts[-1]:.3f} V)")
        return volts

    def emitter(self, volts):
        """Emitter current, interpolated on its logarithm."""
        return np.exp(np.interp(self._within(volts), self.volts, np.log(self.emitter_a)))

    def base(self, volts):
        """Base current, interpolated linearly: at low voltage the collector junction's leakage makes it negative."""
        return np.interp(self._within(volts), self.volts, self.base_a)

    def collector(self, volts):
        return self.emitter(volts) - self.base(volts)

    def collector_slope(self, step=1e-4):
        """dIC/dV at the centre: the law's own transconductance."""
        centre = self.centre_v
        return float((self.collector(centre + step) - self.collector(centre - step)) / (2 * step))


def law_compression(law, amplitude_v, return_2f_ohm=0j, points=64):
    """Fundamental transconductance of the junction law driven with amplitude_v at the core's ports, over its
    small-signal value, from a balance at DC and 2f. At DC the mean base and emitter currents' rise through RB and
    the emitter's DC path moves the junction: shift = -(RB dIB + RE dIE). At 2f the collector current's second
    harmonic comes back through return_2f_ohm, the common-mode network seen by the junction without its own gm."""
    if amplitude_v < 1e-9:
        return 1.0 + 0j
    phase = 2 * np.pi * np.arange(points) / points
    centre = law.centre_v
    emitter_0, base_0 = float(law.emitter(centre)), float(law.base(centre))
    slope = law.collector_slope()
    shift, second = 0.0, 0j
    for _ in range(500):
        volts = centre + shift + amplitude_v * np.cos(phase) + (second * np.exp(2j * phase)).real
        emitter, base = law.emitter(volts), law.base(volts)
        collector = emitter - base
        # each constraint's slope is about the mean conductance, which gives a Newton-like step
        mean_slope = float(np.mean(law.emitter(volts + 1e-5) - emitter) / 1e-5)
        shift_error = shift + law.base_ohm * (base.mean() - base_0) + law.emitter_ohm * (emitter.mean() - emitter_0)
        shift_step = shift_error / (1 + mean_slope * (law.emitter_ohm + law.base_ohm * base_0 / emitter_0))
        second_error = second + return_2f_ohm * 2 * (collector * np.exp(-2j * phase)).mean()
        second_step = second_error / (1 + return_2f_ohm * mean_slope)
        if abs(shift_step) < 1e-13 and abs(second_step) < 1e-13:
            return 2 * (collector * np.exp(-1j * phase)).mean() / (amplitude_v * slope)
        shift -= shift_step
        second -= second_step
    raise ValueError(f"the junction law's balance did not settle at {amplitude_v * 1e3:.2f} mV")


def law_return_2f(core_2f, passives, bias, law):
    """Impedance through which the junction's 2f collector current comes back as junction voltage, without the
    junction's own gm: H / (1 - g H), with H the common-mode half circuit's return (junction_transimpedance) and g
    the law's transconductance."""
    if core_2f is None:
        return 0j
    transimpedance = junction_transimpedance(core_2f, passives, bias.beta)
    return transimpedance / (1 - law.collector_slope() * transimpedance)


def large_signal_gain(core, passives, bias, available_w, core_2f=None, law=None):
    """Transducer gain (v_mix over half the emf, amplitude) at an available power from the 100 ohm source. The
    junction's drive, from the network at the compressed gm, sets its compression, and the unclipped output swing
    against the headroom sets the limiter's gain. core_2f is the common-mode half circuit at 2f. With a junction law
    the junction is the drawn core's own (law_compression); without one it is an exponential of IC / VT whose DC
    return is the bias's series resistance (junction_compression). Returns the gain and the drive over VT."""
    emf = side_emf(available_w, 2 * passives.source_ohm)
    if law is None:
        k0 = bias.g1 * bias.dc_resistance
        # the 2f share g1 H is k2 / (1 + k2) of the junction's balance
        share = even_order_share(core_2f, passives, bias) if core_2f is not None else 0j
        k2 = share / (1 - share)
    else:
        return_2f = law_return_2f(core_2f, passives, bias, law)
    factor = 1.0 + 0j
    for _ in range(500):
        base, emitter, output = response(core, passives, emf=emf, gm_factor=factor)
        x = abs(base - emitter) / bias.thermal_voltage
        if law is None:
            target = junction_compression(x, k0, k2)
        else:
            target = law_compression(law, abs(base - emitter), return_2f)
        if abs(target - factor) < 1e-9:
            break
        factor = 0.7 * factor + 0.3 * target
    else:
        raise ValueError(f"the junction's drive did not settle at {10 * math.log10(available_w * 1e3):.1f} dBm")
    small = abs(transducer_gain(core, passives, gm_factor=factor))
    return small * limiter_gain(abs(output) / bias.headroom_v), x


def compression_curve(core, passives, bias, levels_dbm, core_2f=None, law=None):
    """Transducer gain in dB at each available power level."""
    return [20 * math.log10(large_signal_gain(core, passives, bias, 1e-3 * 10 ** (level / 10), core_2f, law)[0])
            for level in levels_dbm]


def compression_db(core, passives, bias, level_dbm, core_2f=None, small_dbm=-40.0, law=None):
    """Fall of the transducer gain at level_dbm below its value at small_dbm."""
    gains = compression_curve(core, passives, bias, [small_dbm, level_dbm], core_2f, law)
    return gains[0] - gains[1]


def level_at_compression(compression_at, target_db, low_dbm=-40.0, high_dbm=20.0):
    """Least level, dBm, at which compression_at(level) reaches target_db: a 1 dB scan up from low_dbm to the first
    level past it, then bisection to 0.01 dB."""
    if not target_db > 0:
        raise ValueError(f"the compression to find must be positive, not {target_db}")
    below = low_dbm
    if compression_at(below) >= target_db:
        raise ValueError(f"the gain has already fallen {target_db} dB at {low_dbm} dBm")
    for above in np.arange(low_dbm + 1, high_dbm + 0.5, 1.0):
        if compression_at(above) >= target_db:
            break
        below = above
    else:
        raise ValueError(f"the gain does not fall {target_db} dB by {high_dbm} dBm")
    while above - below > 0.01:
        middle = 0.5 * (below + above)
        below, above = (middle, above) if compression_at(middle) < target_db else (below, middle)
    return float(0.5 * (below + above))


def p1db_dbm(core, passives, bias, core_2f=None, low_dbm=-40.0, high_dbm=20.0, law=None):
    """Available input power at which the transducer gain is 1 dB below its value at low_dbm."""
    reference = compression_curve(core, passives, bias, [low_dbm], core_2f, law)[0]

    def compression_at(level):
        return reference - compression_curve(core, passives, bias, [level], core_2f, law)[0]

    return level_at_compression(compression_at, 1.0, low_dbm, high_dbm)


def iip3_dbm(core, passives, bias, core_2f, core_spacing):
    """Third-order intercept, available power per tone, for two tones as far apart as core_spacing's frequency. The
    junction's third-order coefficient g3 = IC / 6 VT^3 is reduced by its own second-order current returned at the
    tones' difference and at their sum (2f), each through the common-mode half circuit at that frequency:
    g3 (1 - 2 g1 H(f2 - f1) - g1 H(2f)). The third-order current it injects is then divided by the loop
    1 + gm Z_fb(f)."""
    vt = bias.thermal_voltage
    g3 = bias.collector_a / (6 * vt ** 3) * (1 - 2 * even_order_share(core_spacing, passives, bias)
                                             - even_order_share(core_2f, passives, bias))
    loop = 1 + core.gm * feedback_impedance(core, passives)
    junction_ip2 = 4 / 3 * abs(bias.g1 * loop / g3)
    base, emitter, _ = response(core, passives)
    per_emf = abs(base - emitter)
    emf = math.sqrt(junction_ip2) / per_emf
    return 10 * math.log10(emf ** 2 / 200 * 1e3)


# bias of each mode after a trim in the nominal mode

def mode_reference_ratio(resistance, nominal_resistance, nominal_vbe, temperature_k):
    """Reference current of a mode over the nominal one. The reference forces the VBE of an HBT that carries the
    mode's own current across the mode's resistor, so I = (VBE_nom + VT ln(I / I_nom)) / R."""
    vt = BOLTZMANN * temperature_k / CHARGE
    nominal = nominal_vbe / nominal_resistance
    current = nominal * nominal_resistance / resistance
    for _ in range(100):
        current = (nominal_vbe + vt * math.log(current / nominal)) / resistance
    return current / nominal


def mode_errors_pct(resistances, nominal_vbe, temperature_k, nominal_side_a, targets_a):
    """Each mode's side-current error against its target, the nominal mode's own residual carried into every mode
    through the trim's common factor. The diode mirror is taken as equal in every mode."""
    missing = set(targets_a) - set(resistances)
    if "nominal" not in resistances or "nominal" not in targets_a or missing:
        raise ValueError(f"the modes need a resistance and a target each, nominal among them (missing {sorted(missing)})")
    errors = {}
    for mode, target in targets_a.items():
        ratio = mode_reference_ratio(resistances[mode], resistances["nominal"], nominal_vbe, temperature_k)
        errors[mode] = 100 * (nominal_side_a * ratio / target - 1)
    return errors


def worst(errors):
    """The mode with the largest error in magnitude, and that magnitude."""
    if not errors:
        raise ValueError("no mode errors")
    mode = max(errors, key=lambda name: abs(errors[name]))
    return mode, abs(errors[mode])


# residual error of the nominal trim

@dataclass(frozen=True)
class TrimChain:
    """The nominal mode's trim at one corner, from block simulations: the replica's emitter current against the code
    with HALF off (zero_a at code 0, step_a a step), the half-LSB cell's share of a step, the replica collector current
    at which the comparator trips and the one it was designed to trip at, the current gain of the replica and its
    cascode, and each side's emitter current over n/m of the replica's (the tracking of RER against LE and the drawn
    emitter wiring)."""
    zero_a: float
    step_a: float
    half_lsb: float
    trip_a: float
    designed_trip_a: float
    beta: float
    tracking: dict
    ratio: float = 0.75
    target_a: float = 2.5e-3
    bits: int = 5

    def __post_init__(self):
        values = [self.zero_a, self.step_a, self.half_lsb, self.trip_a, self.designed_trip_a, self.beta, self.ratio,
                  self.target_a, *self.tracking.values()]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"the trim chain has a missing or non-finite value: {self!r}")
        if min(self.step_a, self.trip_a, self.designed_trip_a, self.beta, self.ratio, self.target_a) <= 0:
            raise ValueError("the step, trip currents, current gain, ratio and target must be positive")
        if not 0 < self.half_lsb < 1 or not self.tracking or min(self.tracking.values()) <= 0:
            raise ValueError("the half cell must lie between 0 and 1 step, and every side needs a positive tracking")

    def replica_a(self, code, half=False):
        return self.zero_a + self.step_a * (code + (self.half_lsb if half else 0))

    @property
    def trip_emitter_a(self):
        """The replica's emitter current at the trip: the cascode and the replica each lose a base current."""
        return self.trip_a * (1 + 1 / self.beta) ** 2


def trip_code(chain):
    """The code, fractional, at which the replica's law meets the trip; the search ends on its whole part."""
    return (chain.trip_emitter_a - chain.zero_a) / chain.step_a


def search_code(chain):
    """The successive approximation from the MSB: a trial bit stays on while the replica carries no more than the
    trip asks for, so the search ends on the highest code below the trip (0 or the top code at the range's ends)."""
    code = 0
    for bit in reversed(range(chain.bits)):
        trial = code | (1 << bit)
        if chain.replica_a(trial) <= chain.trip_emitter_a:
            code = trial
    return code


def trim_errors_pct(chain):
    """The terms of the side current's error after trim, in %: the comparator's offset from its designed trip, the
    base currents of the replica and its cascode, the quantization (the code found, with HALF on), each side's
    tracking, and each side's total against the target."""
    code = search_code(chain)
    final = chain.replica_a(code, half=True)
    terms = {
        "code": code,
        "comparator_offset_pct": 100 * (chain.trip_a / chain.designed_trip_a - 1),
        "base_share_pct": 100 * ((1 + 1 / chain.beta) ** 2 - 1),
        "quantization_pct": 100 * (final / chain.trip_emitter_a - 1),
    }
    for side, tracking in chain.tracking.items():
        terms[f"tracking_{side}_pct"] = 100 * (tracking - 1)
        terms[f"side_{side}_pct"] = 100 * (final * chain.ratio * tracking / chain.target_a - 1)
    return terms


def worse_side_pct(terms):
    """The side error of larger magnitude, signed, with its side."""
    sides = {name[len("side_"):-len("_pct")]: value for name, value in terms.items()
             if name.startswith("side_") and name.endswith("_pct")}
    if not sides:
        raise ValueError("no side errors")
    side = max(sides, key=lambda name: abs(sides[name]))
    return side, sides[side]
