"""The trimmed core current against LE's DC resistance, with LE's impedance at 5.2 GHz (0.476 nH, Q 10) held."""

import math
import re

from benches import deck, lnasim
from measure.figures import read_values, worst_error_pct

TARGET = 2.5e-3
FREQUENCY = 5.2e9
LE, LE_OHMS = 0.476e-9, 1.56
# the shunt inductor of the loss network, small beside LE so that the network stays an inductor
SHUNT = 0.2e-9
DC_OHMS = (0.5, 0.8, 1.1, 1.56)


def loss_network(dc_ohms, frequency=FREQUENCY, inductance=LE, ohms=LE_OHMS, shunt=SHUNT):
    """(series inductance, shunt resistance or None) of L + R_dc + (R_x || L_x) whose impedance at frequency equals
    inductance in series with ohms, the lumped LE of the sign-off."""
    extra = ohms - dc_ohms
    if extra < -1e-12:
        raise ValueError(f"a DC resistance of {dc_ohms} ohm is above LE's {ohms} ohm at {frequency / 1e9:g} GHz")
    if extra < 1e-12:
        return inductance, None
    reactance = 2 * math.pi * frequency * shunt
    if reactance < 2 * extra:
        raise ValueError(f"the shunt inductor of {shunt} H cannot add {extra} ohm")
    # the larger root of Re(R_x || jX) = extra
    resistor = (reactance ** 2 + math.sqrt(reactance ** 4 - 4 * extra ** 2 * reactance ** 2)) / (2 * extra)
    added = resistor ** 2 * reactance / (resistor ** 2 + reactance ** 2)
    series = inductance - added / (2 * math.pi * frequency)
    if series <= 0:
        raise ValueError("the loss network leaves no series inductance")
    return series, resistor


def analog_text(dc_ohms):
    """lna_analog with both sides' LE replaced by the loss network for dc_ohms."""
    text = lnasim.project_text("netlist/lna_analog.sp")
    series, resistor = loss_network(dc_ohms)
    for side in ("p", "n"):
        pattern = rf"(?m)^le{side} EM{side.upper()}W le{side}r 0\.476n\nrle{side} le{side}r GND 1\.56$"
        if not re.search(pattern, text):
            raise SystemExit(f"lna_analog.sp no longer has le{side} of 0.476 nH with rle{side} of 1.56 ohm")
        lines = [f"le{side} EM{side.upper()}W le{side}r {series:.6g}"]
        if resistor is None:
            lines.append(f"rle{side} le{side}r GND {dc_ohms:.4g}")
        else:
            lines += [f"rle{side} le{side}r le{side}x {dc_ohms:.4g}", f"rle{side}ac le{side}x GND {resistor:.6g}",
                      f"lle{side}ac le{side}x GND {SHUNT:.6g}"]
        text = re.sub(pattern, "\n".join(lines), text)
    return text


def trim_body(dc_ohms):
    """The trim bench's deck around the changed lna_analog, without its title line and .end."""
    return deck.body("trim", {"netlist/lna_analog.sp": analog_text(dc_ohms)})


def main():
    errors = {}
    for dc_ohms in DC_OHMS:
        name = f"trim_le_{dc_ohms:.2f}".replace(".", "p")
        values = read_values(lnasim.simulate(name, trim_body(dc_ohms)), ["side_p", "side_n", "final_code"])
        error = worst_error_pct([values["side_p"], values["side_n"]], TARGET)
        errors[dc_ohms] = sum((values[side] / TARGET - 1) * 100 for side in ("side_p", "side_n")) / 2
        label = f"{dc_ohms:.2f}".replace(".", "p")
        print(f"le_dc_{label}_code = {values['final_code']:.0f}")
        print(f"le_dc_{label}_side_ma = {max(values['side_p'], values['side_n']) * 1e3:.4f}")
        print(f"le_dc_{label}_error_pct = {error:.4f}")
    low, high = min(DC_OHMS), max(DC_OHMS)
    print(f"sensitivity_pct_per_ohm = {(errors[high] - errors[low]) / (high - low):.4f}")


if __name__ == "__main__":
    main()
