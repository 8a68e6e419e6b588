"""Figures read from ngspice logs, and the errors that the rows judge, always as magnitudes."""

import math
import pathlib
import re

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(text, names):
    """{name: last value} of lines 'name = number'; a name that is absent, failed or not a finite number raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no line '{name} = number' in the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} = {found[name]} is not finite")
    return values


def error_pct(value, target):
    """Distance of a value from its target, in % of the target, as a magnitude."""
    if not target or not math.isfinite(value) or not math.isfinite(target):
        raise ValueError(f"can't compare {value} with the target {target}")
    return abs(value / target - 1) * 100


def worst_error_pct(values, target):
    """The larger error of several values (the two sides of the core) against one target."""
    if not values:
        raise ValueError("no values to compare")
    return max(error_pct(value, target) for value in values)


def read_device_table(text, quantities):
    """{device: {quantity: value}} from the tables of ngspice's 'show' command; a device missing a quantity raises ValueError."""
    devices, columns = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            columns = words[1:]
            for name in columns:
                devices.setdefault(name, {})
        elif columns and words[0] in quantities:
            if len(words) != len(columns) + 1:
                raise ValueError(f"'{line.strip()}' does not fill the {len(columns)} columns of its table")
            for name, word in zip(columns, words[1:]):
                try:
                    devices[name][words[0]] = float(word)
                except ValueError:
                    raise ValueError(f"{words[0]} of {name} is '{word}', not a number") from None
        elif words[0] not in ("model",) and not re.match(r"[a-z_]+$", words[0]):
            columns = []
    if not devices:
        raise ValueError("no device table in the log")
    for name, found in devices.items():
        if missing := [quantity for quantity in quantities if quantity not in found]:
            raise ValueError(f"{name} has no {', '.join(missing)}")
    return devices


def startup_margin(vdd, run, threshold):
    """How far the kick PMOS's source-gate voltage (VDD less its gate, run) stays below its threshold, in V.
    Negative when the kick conducts."""
    if not all(math.isfinite(value) for value in (vdd, run, threshold)):
        raise ValueError(f"can't read a start-up margin from VDD {vdd}, run {run} and threshold {threshold}")
    if vdd <= 0 or threshold <= 0:
        raise ValueError(f"VDD {vdd} and the kick's threshold {threshold} must be positive magnitudes")
    return threshold - (vdd - run)


def collector_emitter(devices):
    """VCE of each bipolar from its junction voltages (vbe - vbc)."""
    return {name: found["vbe"] - found["vbc"] for name, found in devices.items()}



def read_node_state(path):
    """{v(node): voltage} from the .ic lines that ngspice's wrnodev writes at the last time point."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"can't read the node state {path}") from error
    state = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"'{line.strip()}' is not an .ic line")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} is {match[2]}")
        state[match[1]] = value
    if not state:
        raise ValueError(f"{path} holds no node voltage")
    return state
