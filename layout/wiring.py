"""Adds the drawn base, middle and output paths, which a capacitance-only extraction leaves out, to the extracted core.

The extracted nets stay where Magic put them: a side's port net keeps its capacitance and CEX's top plate, and each
path's resistance goes between that net and the terminals of the devices that the path feeds. The paths' partial
inductance is left out, because the sign-off takes only the kit's devices, resistors and capacitors in an extraction.
"""

import argparse
import pathlib
import re
import sys

PATHS = pathlib.Path("netlist/lna_emitter_paths.sp")
MODEL = re.compile(r"npn13g2", re.I)
SIDE_UNITS, SIDE_CASCODES = 60, 15

# (path, net, terminal index c=0 b=1 e=2, the unit's (c, b, e) nets that pick it out)
PATH_CUTS = [
    ("base_p", "bp", 1, ("midp", "bp", "emp"), SIDE_UNITS),
    ("base_n", "bn", 1, ("midn", "bn", "emn"), SIDE_UNITS),
    ("middle_p", "midp", 0, ("midp", "bp", "emp"), SIDE_UNITS),
    ("middle_n", "midn", 0, ("midn", "bn", "emn"), SIDE_UNITS),
    ("output_p", "outp", 0, ("outp", "vcas", "midp"), SIDE_CASCODES),
    ("output_n", "outn", 0, ("outn", "vcas", "midn"), SIDE_CASCODES),
]


class WiringError(Exception):
    pass


def read_paths(text):
    """{name: ohms} of every path that PATH_CUTS names, from the layout script's .param lines."""
    values = dict(re.findall(r"\b(r_\w+)=(\S+)", text))
    paths = {}
    for name, *_ in PATH_CUTS:
        try:
            paths[name] = float(values[f"r_{name}"])
        except (KeyError, ValueError):
            raise WiringError(f"the paths file has no number for r_{name}") from None
        if not 0 < paths[name] < 100:
            raise WiringError(f"r_{name} = {paths[name]} ohm is no wiring path")
    return paths


def wire(text, paths):
    """The netlist with each path cut in; raises WiringError unless each cut finds exactly its devices."""
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise WiringError("continued cards are not handled; the extracted core has none")
    ends = [k for k, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(ends) != 1:
        raise WiringError("expected exactly one .subckt ... .ends block")

    # devices by their original collector, base and emitter nets
    devices = {}
    for k, line in enumerate(lines):
        words = line.split()
        models = [j for j, word in enumerate(words) if MODEL.fullmatch(word)]
        if not words or words[0][0] not in "xX" or not models:
            continue
        if models[0] != 5:
            raise WiringError(f"{words[0]}: an npn13G2 needs four terminals")
        devices[k] = words
    by_nets = {}
    for k, words in devices.items():
        by_nets.setdefault(tuple(node.lower() for node in words[1:4]), []).append(k)

    added = []
    for name, net, terminal, picked, expected in PATH_CUTS:
        chosen = by_nets.get(picked, [])
        if len(chosen) != expected:
            raise WiringError(f"{name}: found {len(chosen)} devices on ({', '.join(picked)}), expected {expected}")
        port = devices[chosen[0]][1 + terminal]
        inner = f"{net}_{name}_w"
        for k in chosen:
            devices[k][1 + terminal] = inner
        added.append(f"Rw_{name} {port} {inner} {paths[name]:.4f}")
    for k, words in devices.items():
        lines[k] = " ".join(words)
    lines[ends[0]:ends[0]] = ["* drawn wiring paths (layout/wiring.py)", *added]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--paths", default=str(PATHS))
    arguments = parser.parse_args()
    try:
        for path in (arguments.extracted, arguments.paths):
            if not pathlib.Path(path).is_file():
                raise WiringError(f"no file at {path}")
        text = wire(pathlib.Path(arguments.extracted).read_text(), read_paths(pathlib.Path(arguments.paths).read_text()))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wiring: base, middle and output paths of both sides written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
