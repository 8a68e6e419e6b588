"""Turns self-heating off in the tied-off npn13G2 dummies of an extracted netlist, and changes nothing else.

A dummy with every terminal on one net dissipates nothing, and the model's thermal limiter then receives NaN.
"""

import argparse
import pathlib
import re
import sys

DUMMIES = 64
MODEL = re.compile(r"npn13g2", re.I)


class NetlistError(Exception):
    pass


def logical_lines(lines):
    """Groups of physical line numbers, one group for each card with its '+' continuations."""
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+"):
            if not groups:
                raise NetlistError(f"line {number + 1} continues nothing")
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def tied_off(words):
    """True when the card is an npn13G2 instance whose collector, base, emitter and substrate share one net."""
    if not words or words[0][0] not in "xX":
        return False
    models = [k for k, word in enumerate(words) if MODEL.fullmatch(word)]
    if not models:
        return False
    nodes = words[1:models[0]]
    if len(nodes) != 4 or any("=" in node for node in nodes):
        raise NetlistError(f"{words[0]}: an npn13G2 needs four terminals, not {' '.join(nodes) or 'none'}")
    return len(set(nodes)) == 1


def quiet(text, expected=DUMMIES):
    """The netlist with selft=0 on every tied-off npn13G2; raises NetlistError unless exactly expected are found."""
    lines = text.split("\n")
    if not any(re.match(r"\s*\.subckt\s", line, re.I) for line in lines) or not any(re.match(r"\s*\.ends\b", line, re.I) for line in lines):
        raise NetlistError("no .subckt ... .ends block: this is not an extracted netlist")
    found = 0
    for group in logical_lines(lines):
        words = " ".join(lines[number].lstrip("+") for number in group).split()
        if not tied_off(words):
            continue
        found += 1
        last = group[-1]
        settings = [number for number in group if re.search(r"\bselft\s*=", lines[number], re.I)]
        if settings:
            for number in settings:
                lines[number] = re.sub(r"\bselft\s*=\s*\S+", "selft=0", lines[number], flags=re.I)
        else:
            lines[last] = lines[last].rstrip() + " selft=0"
    if found != expected:
        raise NetlistError(f"found {found} tied-off npn13G2 dummies, expected {expected}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--dummies", type=int, default=DUMMIES, help="how many tied-off units the layout has")
    arguments = parser.parse_args()
    source = pathlib.Path(arguments.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"no netlist at {source}")
        text = quiet(source.read_text(), arguments.dummies)
    except NetlistError as error:
        print(f"quiet_dummies: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"quiet_dummies: selft=0 on {arguments.dummies} dummies, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
