"""Sleep current of the IP: the analog supplies from a transient, and the trim logic from the routed block's power report."""

import json
import math
import pathlib
import re

LIBRARY = "sg13g2_stdcell_slow_1p08V_125C"
LIBRARY_VOLTS = 1.08
CLOCK_HZ = 10e6
STATES = ("en_low", "mode_sleep")
FIELDS = [f"{state}_{part}_uw" for state in STATES for part in ("dynamic", "leakage")]

_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def _report_total(path):
    """Dynamic and leakage power in W from one report_power -format json."""
    total = json.loads(pathlib.Path(path).read_text())["Total"]
    dynamic, leakage = float(total["internal"]) + float(total["switching"]), float(total["leakage"])
    if not all(math.isfinite(value) and value >= 0 for value in (dynamic, leakage)):
        raise ValueError(f"{path}: power {dynamic} W dynamic, {leakage} W leakage")
    return dynamic, leakage


def logic_power_text(mode_sleep_json, en_low_json, clock_net_farads):
    """The committed file's text: each sleep state's dynamic and leakage power in uW.

    The CLK net is driven from outside the block, so the report leaves out its charge, which is added to the
    clocked state as C V^2 f.
    """
    if not math.isfinite(clock_net_farads) or not 1e-16 < clock_net_farads < 1e-12:
        raise ValueError(f"CLK net capacitance {clock_net_farads} F")
    clock_net_w = clock_net_farads * LIBRARY_VOLTS**2 * CLOCK_HZ
    powers = {}
    for state, path in (("en_low", en_low_json), ("mode_sleep", mode_sleep_json)):
        dynamic, leakage = _report_total(path)
        if state == "mode_sleep":
            dynamic += clock_net_w
        powers[f"{state}_dynamic_uw"] = dynamic * 1e6
        powers[f"{state}_leakage_uw"] = leakage * 1e6
    lines = [f"# sleep power of the routed trim logic, written by benches/flow.sh", f"library = {LIBRARY}",
             f"supply_v = {LIBRARY_VOLTS}", f"clock_mhz = {CLOCK_HZ / 1e6:g}"]
    lines += [f"{name} = {powers[name]:.4f}" for name in FIELDS]
    return "\n".join(lines) + "\n"


def read_logic_power(path):
    """{field: uW} from the committed file; a missing file, field or library, or a value that is not a finite
    non-negative number, raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no logic power file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match or match[1] in found:
            raise ValueError(f"{path}:{number}: can't read '{line}'")
        found[match[1]] = match[2]
    if found.get("library") != LIBRARY or found.get("supply_v") != f"{LIBRARY_VOLTS}" or found.get("clock_mhz") != "10":
        raise ValueError(f"{path}: not the power at {LIBRARY} with CLK at 10 MHz")
    values = {}
    for name in FIELDS:
        if name not in found:
            raise ValueError(f"{path}: no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise ValueError(f"{path}: {name} = {found[name]}")
    return values


def logic_current_ua(power, state, vddd):
    """The logic's supply current in uA at VDDD; the dynamic part's charge per cycle scales with the supply,
    and the leakage at 125 C is taken as it is."""
    if state not in STATES or not math.isfinite(vddd) or vddd <= 0:
        raise ValueError(f"state {state} at {vddd} V")
    dynamic_ua = power[f"{state}_dynamic_uw"] / LIBRARY_VOLTS * (vddd / LIBRARY_VOLTS)
    return dynamic_ua + power[f"{state}_leakage_uw"] / LIBRARY_VOLTS


def sleep_currents(analog, power, vddd):
    """{name: uA} for each sleep state, analog supplies (A, either sign) plus logic, and the larger as current_ua.

    VCAS falls to its sleep level over some 30 us after MODE goes to 00, longer than the bench runs, and the VDD
    current rises toward the EN-low figure as it does. The analog blocks sleep alike in both states, so the VDD
    current with MODE at 00 is taken as the larger of its own and the EN-low one.
    """
    (en_low_vdd, en_low_vddd), (sleep_vdd, sleep_vddd) = analog["en_low"], analog["mode_sleep"]
    supplies = {"en_low": abs(en_low_vdd) + abs(en_low_vddd),
                "mode_sleep": max(abs(sleep_vdd), abs(en_low_vdd)) + abs(sleep_vddd)}
    currents = {f"current_{state}_ua": supplies[state] * 1e6 + logic_current_ua(power, state, vddd) for state in STATES}
    currents["current_ua"] = max(currents.values())
    return currents
