"""The model against the transistors: P1dB against the power sweep (both on the transducer gain), IIP3 against the
two-tone run, the nominal trim's residual error against the trim bench's core error, and each mode's bias error
against the modes bench. Reads signoff sim's printed lines; writes a Markdown record."""

import argparse
import re
import subprocess
import sys

# what the model claims for each comparison, and why
CLAIMS = {
    # the junction's balance stops at 2f, the diffusion charge is linear, and the output clips as a hard limit at the
    # cascodes' DC knee with their base bias held at its quiescent value
    "p1db_dbm": 2.0,
    # the third-order coefficient is a weakly nonlinear one from the junction alone, the cascode and the tank are linear
    "iip3_dbm": 3.0,
    # the diode mirror is taken as equal in every mode, so only the reference's own law separates the modes
    "bias_error_pct": 1.0,
    # the trim's terms are DC block runs and its decisions are taken as exact at the comparator's DC trip
    "trim_error_pct": 0.5,
}
MODE_TARGETS_MA = {"low": 1.5, "nominal": 2.5, "high": 3.5}
FIVE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# the corners that each transistor record and the trim comparison must cover
RECORD_CORNERS = {"p1db_dbm": FIVE_CORNERS, "iip3_dbm": ("tt",), "trim_error_pct": FIVE_CORNERS,
                  "bias_error_pct": FIVE_CORNERS}
SUMMARY = re.compile(r"^(\w+) (\w+): (\w+=.*)$")


def summaries(text, bench):
    """{corner: {name: value}} from signoff sim's summary lines 'BENCH CORNER: name=value, ...' of one bench."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match[1] != bench:
            continue
        values = {}
        # signoff ends a long summary with ' and N more', leaving the rest to the run's own log
        for pair in re.sub(r" and \d+ more$", "", match[3]).split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{bench} {match[2]}: {pair!r} is not name=number") from None
        found[match[2]] = values
    return found


def figure(found, bench, corner, name):
    try:
        return found[corner][name]
    except KeyError:
        raise ValueError(f"{bench} printed no {name} at {corner}") from None


def compare(name, model, transistors, corner):
    difference = model - transistors
    verdict = "within the claim" if abs(difference) <= CLAIMS[name] else "outside the claim"
    return {"figure": name, "corner": corner, "model": model, "transistors": transistors,
            "difference": difference, "claim": CLAIMS[name], "verdict": verdict}


def missing(name, model, corner, what="no transistor figure in the record"):
    return {"figure": name, "corner": corner, "model": model, "transistors": None, "difference": None,
            "claim": CLAIMS[name], "verdict": what}


def side_error_pct(values, corner):
    """The trim bench's worse side, signed, in % of 2.5 mA."""
    errors = [100 * (figure({corner: values}, "trim", corner, f"side_{side}_ma") / MODE_TARGETS_MA["nominal"] - 1)
              for side in ("p", "n")]
    return max(errors, key=abs)


def comparisons(model, modes, compression, two_tone, trim=None):
    if not model:
        raise ValueError("the runs hold no model run at any corner")
    rows = []
    for name, bench, record in (("p1db_dbm", "compression", compression), ("iip3_dbm", "two_tone", two_tone)):
        for corner in sorted(set(record) | set(RECORD_CORNERS[name])):
            if corner not in model:
                rows.append(missing(name, None, corner, "no model run at this corner"))
                continue
            model_figure = figure(model, "model", corner, name)
            if name in record.get(corner, {}):
                rows.append(compare(name, model_figure, record[corner][name], corner))
            elif corner in RECORD_CORNERS[name]:
                rows.append(missing(name, model_figure, corner))
            else:
                raise ValueError(f"{bench} printed no {name} at {corner}")
    if trim is not None:
        for corner in sorted(set(trim) | set(RECORD_CORNERS["trim_error_pct"])):
            if corner not in model:
                rows.append(missing("trim_error_pct", None, corner, "no model run at this corner"))
            elif corner not in trim:
                rows.append(missing("trim_error_pct", figure(model, "model", corner, "bias_error_nominal_pct"), corner,
                                    "no trim run at this corner"))
            else:
                rows.append(compare("trim_error_pct", figure(model, "model", corner, "bias_error_nominal_pct"),
                                    side_error_pct(trim[corner], corner), corner))
    for corner in sorted(set(modes) | set(RECORD_CORNERS["bias_error_pct"])):
        if corner not in model:
            rows.append(missing("bias_error_pct", None, corner, "no model run at this corner"))
            continue
        if corner not in modes:
            rows.append(missing("bias_error_pct", None, corner, "no modes run at this corner"))
            continue
        for mode, target in MODE_TARGETS_MA.items():
            measured = 100 * (figure(modes, "modes", corner, f"side_current_{mode}_ma") / target - 1)
            row = compare("bias_error_pct", figure(model, "model", corner, f"bias_error_{mode}_pct"), measured, corner)
            rows.append(row | {"figure": f"bias_error_{mode}_pct"})
    if not rows:
        raise ValueError("no comparison could be made")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="printed lines of the model, modes and trim runs")
    parser.add_argument("compression", help="record of the power sweep")
    parser.add_argument("two_tone", help="record of the two-tone run")
    parser.add_argument("output")
    arguments = parser.parse_args()
    runs = open(arguments.runs).read()
    rows = comparisons(summaries(runs, "model"), summaries(runs, "modes"),
                       summaries(open(arguments.compression).read(), "compression"),
                       summaries(open(arguments.two_tone).read(), "two_tone"), summaries(runs, "trim"))
    # the runs name their own commit in their first line, since the record may be written later
    named = re.match(r"# runs on commit (\S+)", runs)
    commit = named[1] if named else subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                                   text=True).stdout.strip() or "unknown"
    lines = ["# The model against the transistors", "",
             f"Generated by `make model-check` (sweeps/model_check.py) from its model, modes and trim runs on commit "
             f"{commit} and from the records of the power sweep and the two-tone run. The differences are the model's "
             "figure less the transistors'. P1dB is on the transducer gain (the mixer voltage over half the source emf) "
             "in both. trim_error_pct is the worse side's error after the nominal trim, the model's from its own chain "
             "(quantization with the half-LSB cell, the comparator's trip, the replica's tracking).", "",
             "| Figure | Corner | Model | Transistors | Difference | Claim | Verdict |", "|---|---|---|---|---|---|---|"]
    def cell(value, form):
        return "" if value is None else format(value, form)

    lines += [f"| {row['figure']} | {row['corner']} | {cell(row['model'], '.2f')} | {cell(row['transistors'], '.2f')} | "
              f"{cell(row['difference'], '+.2f')} | {row['claim']:.1f} | {row['verdict']} |" for row in rows]
    lines += ["", "The runs printed:", "", "```", runs.rstrip(), "```", ""]
    with open(arguments.output, "w") as page:
        page.write("\n".join(lines))
    outside = [row for row in rows if row["verdict"] != "within the claim"]
    for row in outside:
        print(f"{row['verdict']}: {row['figure']} at {row['corner']}, model {cell(row['model'], '.2f') or 'none'}, "
              f"transistors {cell(row['transistors'], '.2f') or 'none'}")
    sys.exit(1 if outside else 0)


if __name__ == "__main__":
    main()
