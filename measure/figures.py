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


def collector_emitter(devices):
    """VCE of each bipolar from its junction voltages (vbe - vbc)."""
    return {name: found["vbe"] - found["vbc"] for name, found in devices.items()}


def read_ascii_raw(path):
    """{vector: (type, value at the last point)} from a real ngspice raw file written with filetype=ascii."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"can't read the raw file {path}") from error
    fields = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:")
        finish = lines.index("Values:")
    except (KeyError, ValueError):
        raise ValueError(f"{path} is not an ngspice raw file in ascii") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path} holds {fields.get('Flags')} vectors, not real ones")

    variables = []
    for line in lines[start + 1:finish]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(variables)):
            raise ValueError(f"'{line.strip()}' is not a variable line")
        variables.append((words[1], words[2]))
    if len(variables) != count or points < 1:
        raise ValueError(f"{path} lists {len(variables)} of {count} variables over {points} points")

    numbers = " ".join(lines[finish + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} variables")
    last = numbers[-count:]
    if numbers[-count - 1] != str(points - 1):
        raise ValueError(f"{path} does not end with point {points - 1}")
    state = {}
    for (name, kind), word in zip(variables, last):
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {word}")
        state[name] = (kind, value)
    return state
