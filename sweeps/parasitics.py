"""The noise figure, match and stability that the drawn core's capacitance costs, one group of capacitors at a time.
Each variant is the wired extracted core with one group taken out on both sides. The capacitors are picked by the
two nets that they join, because their names change with every extraction."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from benches import rf
from layout.wiring import PATH_CUTS
from measure.figures import read_values

SIDES = ("p", "n")
NETS = {"bp": ("base", "p"), "bn": ("base", "n"), "emp": ("emitter", "p"), "emn": ("emitter", "n"),
        "midp": ("middle", "p"), "midn": ("middle", "n"), "gnd": ("ground", None)}
# the wiring script's far ends of the base and middle paths belong to their nets
NETS |= {f"{net}_{name}_w": NETS[net] for name, net, *_ in PATH_CUTS if net in NETS}
CORE_NETS = ("base", "emitter", "middle")


def joins(first, second, sides=None):
    """A test of a capacitor's two nets: one of kind first, the other of kind second, on the same side or on
    opposite sides if sides says so."""
    def test(one, other):
        for a, b in ((one, other), (other, one)):
            if a[0] == first and b[0] == second:
                if sides == "same" and a[1] != b[1]:
                    continue
                if sides == "opposite" and (a[1] is None or b[1] is None or a[1] == b[1]):
                    continue
                return True
        return False
    return test


VARIANTS = {
    "none": ("nothing taken out", lambda one, other: False),
    "base_ground": ("base lines to ground", joins("base", "ground")),
    "base_cross_middle": ("each base line to the other side's middle node", joins("base", "middle", "opposite")),
    "base_emitter": ("each base line to its own emitter", joins("base", "emitter", "same")),
    "base_replica": ("base lines to the replica's nets", joins("base", "replica")),
    "emitter_ground": ("emitters to ground", joins("emitter", "ground")),
    "middle_ground": ("middle nodes to ground", joins("middle", "ground")),
    "all": ("every capacitor on the base, emitter and middle nodes",
            lambda one, other: one[0] in CORE_NETS or other[0] in CORE_NETS),
}
RECORD_CORNERS = ("tt", "ss_hot")
# the variant whose stability is shown at every corner
STABILITY_VARIANT = "base_ground"
FIVE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURES = ("nf_db", "s11_max_db", "k_min", "input_re_min_ohm")
# capacitors listed one by one when a variant is written
SMALL = 1e-15


class ParasiticsError(Exception):
    pass


def kind(node):
    """(kind, side) of a node of lna_core: base, emitter, middle, ground, replica or other."""
    node = node.lower()
    if node in NETS:
        return NETS[node]
    if node.startswith("rep"):
        return ("replica", None)
    return ("other", None)


def core_lines(text):
    """(first, last) line indexes of the body of subckt lna_core."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+lna_core\s", line)]
    if len(starts) != 1:
        raise ParasiticsError(f"the netlist has {len(starts)} subckt lna_core, not one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\s*\.ends\b", lines[index]):
            return starts[0] + 1, index
        if lines[index].startswith("+"):
            raise ParasiticsError("continued cards in lna_core are not handled; the extracted core has none")
    raise ParasiticsError("subckt lna_core has no .ends")


def capacitors(text):
    """[(line index, name, net, net, farads)] of the capacitors in subckt lna_core."""
    first, last = core_lines(text)
    found = []
    for index, line in enumerate(text.split("\n")[first:last], first):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise ParasiticsError(f"'{line.strip()}' is not 'C<name> net net value'")
        try:
            farads = float(words[3])
        except ValueError:
            raise ParasiticsError(f"'{line.strip()}' has no plain number for its value") from None
        found.append((index, words[0], words[1], words[2], farads))
    if not found:
        raise ParasiticsError("subckt lna_core holds no capacitor")
    return found


def taken_out(text, variant):
    """The capacitors that a variant takes out; every group but none must find some on both sides."""
    test = VARIANTS[variant][1]
    chosen = [entry for entry in capacitors(text) if test(kind(entry[2]), kind(entry[3]))]
    if variant == "none":
        return chosen
    sides = {side for entry in chosen for side in (kind(entry[2])[1], kind(entry[3])[1])}
    if missing := [side for side in SIDES if side not in sides]:
        raise ParasiticsError(f"{variant}: no capacitor of {VARIANTS[variant][0]} on the {', '.join(missing)} side")
    return chosen


def variant_text(text, variant, source):
    chosen = taken_out(text, variant)
    drop = {entry[0] for entry in chosen}
    lines = [line for index, line in enumerate(text.split("\n")) if index not in drop]
    total = sum(entry[4] for entry in chosen) * 1e15
    note = (f"* {source} less {len(chosen)} capacitors ({total:.1f} fF) of {VARIANTS[variant][0]}, "
            "written by sweeps/parasitics.py")
    return "\n".join([note, *lines]), chosen


def pair_name(entry):
    _, _, one, other, _ = entry
    return "-".join(sorted((one, other), key=lambda node: (kind(node)[0] == "ground", node.lower())))


def write_variants(wired, folder):
    text = pathlib.Path(wired).read_text()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for variant in VARIANTS:
        written, chosen = variant_text(text, variant, wired)
        (folder / f"{variant}.spice").write_text(written)
        total = sum(entry[4] for entry in chosen) * 1e15
        large = sorted((entry for entry in chosen if entry[4] >= SMALL), key=lambda entry: -entry[4])
        small = [entry for entry in chosen if entry[4] < SMALL]
        pairs = [f"{pair_name(entry)} {entry[4] * 1e15:.1f}" for entry in large]
        if small:
            pairs.append(f"{len(small)} below {SMALL * 1e15:g} fF with {sum(entry[4] for entry in small) * 1e15:.1f}")
        print(f"variant {variant}: {len(chosen)} capacitors, {total:.1f} fF" + (f" ({', '.join(pairs)})" if pairs else ""))


def core_capacitance(netlist):
    """{kind: fF} of every capacitor of subckt lna_core on each kind of core net, both sides."""
    entries = capacitors(pathlib.Path(netlist).read_text())
    return {name: sum(entry[4] for entry in entries if name in (kind(entry[2])[0], kind(entry[3])[0])) * 1e15
            for name in CORE_NETS}


def run():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST must be set; run this bench through signoff")
    # the figures below say which variant the run simulated
    for name, femtofarads in core_capacitance(netlist).items():
        print(f"{name}_cap_ff = {femtofarads:.1f}")
    rf.main(noise_parameters=False)


def read_run(folder):
    """{name: value} of a run's command.log, or the reason that it gives none."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        return f"no log at {log}"
    try:
        return read_values(log.read_text(), list(FIGURES))
    except ValueError as error:
        return str(error)


def printed_reasons(text):
    """{(variant, corner): line} of what signoff sim printed for each run of a variant, such as its refusal of a
    netlist before the bench ran."""
    reasons, variant = {}, None
    for line in text.splitlines():
        if match := re.match(r"variant (\w+) on commit \w+:", line):
            variant = match[1]
        elif variant and (match := re.match(r"parasitics (\w+): (.*)$", line.strip())):
            reasons[(variant, match[1])] = match[2]
    return reasons


def cell(values, name, digits):
    return "failed" if isinstance(values, str) else f"{values[name]:.{digits}f}"


def record(runs, printed, output):
    runs = pathlib.Path(runs)
    found = {(variant, corner): read_run(runs / variant / "spec" / "parasitics" / corner)
             for variant in VARIANTS for corner in FIVE_CORNERS
             if corner in RECORD_CORNERS or variant == STABILITY_VARIANT}
    text = pathlib.Path(printed).read_text()
    reasons = printed_reasons(text)
    for key, values in found.items():
        if isinstance(values, str) and key in reasons:
            found[key] = f"{values}; signoff sim printed: {reasons[key]}"
    # the make target names the commit that each variant ran on
    commits = sorted(set(re.findall(r"(?m)^variant \w+ on commit (\w+):", text)))
    if not commits:
        commits = [subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"]
    # the records themselves are left out, since one record target may rewrite them before another
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records"], capture_output=True, text=True).stdout.strip()
    source = ("commits " if len(commits) > 1 else "commit ") + ", ".join(commits) + (" with uncommitted changes" if dirty else "")

    lines = ["# Noise cost of the drawn core's capacitance", "",
             f"Generated by `make parasitic-record` (sweeps/parasitics.py) from the runs on {source}. Each variant is "
             "the wired extracted core (capacitance only, with the drawn base, middle and output paths) with one "
             "group of capacitors taken out on both sides, simulated by the rf bench without its noise-parameter deck. "
             "NF is at 5.2 GHz, S11 is the greatest in 5.15 to 5.35 GHz, and K and the real part of the differential "
             "input impedance (Sdd11 against 100 ohm) are the least from 1 to 20 GHz.", "",
             "| Variant | Taken out | Corner | NF (dB) | NF less none (dB) | S11 (dB) | K | Re Zin (ohm) |",
             "|---|---|---|---|---|---|---|---|"]
    for variant, (words, _) in VARIANTS.items():
        for corner in RECORD_CORNERS:
            values, reference = found[(variant, corner)], found[("none", corner)]
            change = "" if isinstance(values, str) or isinstance(reference, str) else f"{values['nf_db'] - reference['nf_db']:+.3f}"
            lines.append(f"| {variant} | {words} | {corner} | {cell(values, 'nf_db', 3)} | {change} | "
                         f"{cell(values, 's11_max_db', 2)} | {cell(values, 'k_min', 3)} | {cell(values, 'input_re_min_ohm', 2)} |")
    lines += ["", f"Stability with the {VARIANTS[STABILITY_VARIANT][0]} taken out, at every corner:", "",
              "| Corner | K | Re Zin (ohm) | NF (dB) |", "|---|---|---|---|"]
    for corner in FIVE_CORNERS:
        values = found[(STABILITY_VARIANT, corner)]
        lines.append(f"| {corner} | {cell(values, 'k_min', 3)} | {cell(values, 'input_re_min_ohm', 2)} | {cell(values, 'nf_db', 3)} |")
    failures = [f"{variant} at {corner}: {values}" for (variant, corner), values in found.items() if isinstance(values, str)]
    if failures:
        lines += ["", "Runs that gave no figures:", "", *[f"- {failure}" for failure in failures]]
    lines += ["", "## Printed lines", "", "What the variants' writer and the runs printed, failures included.", "",
              "```", text.rstrip(), "```", ""]
    pathlib.Path(output).write_text("\n".join(lines))
    if len(failures) == len(found):
        raise SystemExit("no run gave figures; the record keeps their lines")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    variants = commands.add_parser("variants", help="write FOLDER/VARIANT.spice and print what each takes out")
    variants.add_argument("wired")
    variants.add_argument("folder")
    commands.add_parser("run", help="the rf bench without its noise-parameter deck, under signoff sim")
    recording = commands.add_parser("record", help="the Markdown record from RUNS/VARIANT/spec/parasitics/CORNER")
    recording.add_argument("runs")
    recording.add_argument("printed")
    recording.add_argument("output")
    arguments = parser.parse_args()
    try:
        if arguments.command == "variants":
            write_variants(arguments.wired, arguments.folder)
        elif arguments.command == "run":
            run()
        else:
            record(arguments.runs, arguments.printed, arguments.output)
    except ParasiticsError as error:
        raise SystemExit(f"parasitics: {error}")


if __name__ == "__main__":
    sys.exit(main())
