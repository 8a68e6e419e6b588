"""Shared steps of the command benches: ngspice runs at signoff's corner, and the calibration on transistors."""

import os
import pathlib
import re
import subprocess

from measure.figures import read_node_state, read_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC_VECTOR = ["T4", "T3", "T2", "T1", "T0", "HALF", "SEL1", "SEL0", "CRST"]
# Each analysis stops after this many stored points, so that a run whose time step collapses fails instead of
# hanging, because ngspice reads itl5 but never applies it. An operating point is bounded by itl1 and its gmin and
# source steps, but the transient that optran runs for it is not counted. The calibration keeps about 5000 points.
MAX_POINTS = 100000
# The input units' emitters are the core's port. Their collectors are the middle net in the schematic, and the far
# end of the middle path that layout/wiring.py cuts into the extracted core, 5 mV below the net at 2.5 mA.
WIRED_COLLECTOR = "mid{side}_middle_{side}_w"
# Icarus's vvp only warns when the compiled logic is missing, and the run goes on without the logic
FAILURES = ["error", "timestep too small", "aborted", "interrupted", "unable to open input file",
            "mismatched xspice/co-simulator"]
# Transients of the whole circuit solve with KLU, which took 0.4 to 0.8 times Sparse's time on the same decks.
# Sparse's time follows the pivot order that the values at the start choose, and every pivrel tried left some deck
# several times slower. KLU's starting operating point fails on some decks where Sparse's converges, so a transient
# that fails under KLU runs again under Sparse. This ngspice has no .noise under KLU, so decks with small-signal
# analyses stay on Sparse.
SOLVERS = (".options klu\n", ".options pivrel={pivrel}\n")
SPARSE_PIVREL = 1e-4
CALIBRATED = pathlib.Path("calibration.ic")
# the name under which netlist/lna.sp reads the compiled trim logic from the folder ngspice runs in
TRIM_LOGIC = "lna_trim"
MIXER_LOAD = "ccp outp mixp 2p\nrmp mixp 0 2k\ncmp mixp 0 150f\nccn outn mixn 2p\nrmn mixn 0 2k\ncmn mixn 0 150f"


def run_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def project_text(relative):
    """A project file's text for a deck in the run folder: $ROOT resolved, and each include's relative name made
    absolute from the file's own folder, where ngspice looks for it. The compiled trim logic that lna.sp names in
    sim_args is linked into the run folder, where ngspice reads it."""
    path = ROOT / relative
    text = path.read_text()
    if "sim_args" in text:
        link = run_folder() / TRIM_LOGIC
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build" / "rtl" / "lna_trim")
    text = re.sub(r'(?mi)^(\.include\s+)"?([^\s"$/][^\s"]*)"?\s*$',
                  lambda match: f"{match[1]}{(path.parent / match[2]).resolve()}", text)
    return text.replace("$ROOT", str(ROOT))


def header():
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if not header_file or not netlist_file:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this bench through signoff")
    text = f'.include "{header_file}"\n.include "{netlist_file}"\n'
    # a corner of the records may lower every node's leakage path to ground below the sign-off's
    gmin = os.environ.get("SIGNOFF_GMIN")
    if gmin:
        text += f".options gmin={gmin} rshunt={1 / float(gmin):g}\n"
    return text


def side_vce():
    """{side: collector minus emitter of that side's input units}, as an ngspice expression for the netlist in use."""
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_file:
        raise SystemExit("SIGNOFF_NETLIST must be set; run this bench through signoff")
    wired = WIRED_COLLECTOR.format(side="p") in pathlib.Path(netlist_file).read_text().lower()
    collector = {side: WIRED_COLLECTOR.format(side=side) if wired else f"mid{side}" for side in ("p", "n")}
    return {side: f"v(xdut.xcore.{collector[side]}) - v(xdut.em{side})" for side in ("p", "n")}


def simulate(name, body, transient_op=False, max_points=MAX_POINTS):
    """Run one deck in the run folder; any ngspice failure stops the bench with a non-zero exit.
    An operating point that ngspice found only by its transient fallback is a failure unless transient_op is set."""
    if not re.search(r"(?mi)^\s*\.?tran\s", body) or re.search(r"(?mi)^\s*\.?(noise|ac|sp)\s", body):
        return run_deck(name, body, transient_op, max_points)
    try:
        return run_deck(name, SOLVERS[0] + body, transient_op, max_points)
    except SystemExit as failure:
        print(f"# {name}: {failure}; run again under Sparse")
    return run_deck(f"{name}_sparse", SOLVERS[1].format(pivrel=SPARSE_PIVREL) + body, transient_op, max_points)


def run_deck(name, body, transient_op, max_points):
    folder = run_folder()
    deck = folder / f"{name}.sp"
    bound = f".control\nstop after {max_points}\n"
    body = body.replace(".control\n", bound, 1) if ".control\n" in body else body + "\n" + bound + ".endc"
    deck.write_text(f"* {name}\n{header()}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = re.search(rf"(?im)^.*({'|'.join(FAILURES + ['transient op started'])}).*$", log)
    if transient_op and failure and "transient op started" in failure[0].lower() and "Transient op finished successfully" in log:
        failure = re.search(rf"(?im)^.*({'|'.join(FAILURES)}).*$", log)
    if done.returncode != 0 or failure:
        raise SystemExit(f"ngspice run {name} failed ({failure[0].strip() if failure else f'exit {done.returncode}'}); see {folder / name}.log")
    return log


def calibrate():
    """The code that the trim logic finds on transistors at this corner and sample."""
    body = "\n".join([
        project_text("netlist/lna.sp"),
        project_text("netlist/lna_analog.sp"),
        ".param en_on=1 clk_on=1 mode1_on=1 mode0_on=0 iref_amps=50u",
        project_text("benches/lna_fixture.sp"),
        "rsp inp 0 50",
        "rsn inn 0 50",
        ".save v(done) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)",
        ".control",
        "tran 0.5n 1.05u",
        "meas tran done_level find v(done) at=1.0u",
        *[f"meas tran bit{index} find v(xdut.t{index}) at=1.0u" for index in range(5)],
        f"wrnodev {CALIBRATED.name}",
        ".endc",
    ])
    (run_folder() / CALIBRATED).unlink(missing_ok=True)
    values = read_values(simulate("calibration", body), ["done_level", *[f"bit{index}" for index in range(5)]])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    if values["done_level"] < 0.5 * vddd:
        raise SystemExit("calibration did not finish: DONE is low at 1 us")
    return sum((values[f"bit{index}"] > 0.5 * vddd) << index for index in range(5))


def calibrated_state():
    """Nodeset terms for lna_analog in the nominal mode at the calibrated code, from the end of the last calibration,
    150 ns after DONE. The input coupling capacitors' far plates follow each fixture's own input termination, so those
    nodes are left free."""
    try:
        state = read_node_state(run_folder() / CALIBRATED)
    except ValueError as error:
        raise SystemExit(f"no calibrated state: {error}") from None
    inside = "v(xdut.xana."
    free = ("xccp.", "xccn.")
    terms = [f"v(xdut.{node[len(inside):]}={value:.9g}" for node, value in state.items()
             if node.startswith(inside) and "#" not in node and not any(part in node[len(inside):] for part in free)]
    if not terms:
        raise SystemExit(f"the calibration wrote no node of lna_analog to {CALIBRATED}")
    return terms


def logic_levels(code, sel=(1, 0), half=1, wake=False):
    """DC sources for the logic ports of lna_analog, each through 100 ohm as from the logic's buffers.
    In an active mode CRST is high, as the logic holds it after DONE to park the comparator.
    With wake, the mode bits and CRST rise at 10 ns, so that a transient starts from the sleep state."""
    active = int(any(sel))
    levels = {f"T{index}": (code >> index) & 1 for index in range(5)} | {"HALF": half, "SEL1": sel[0], "SEL0": sel[1], "CRST": active}
    lines = []
    for port in LOGIC_VECTOR:
        name = port.lower()
        level = "{vddd}" if levels[port] else 0
        if wake and port in ("SEL1", "SEL0", "CRST") and levels[port]:
            level = "pulse(0 {vddd} 10n 1n 1n 1 2)"
        lines.append(f"vlogic_{name} logic_{name}_src 0 {level}")
        lines.append(f"rlogic_{name} logic_{name}_src logic_{name} 100")
    return "\n".join(lines)


def operating_point_run(name, build, guess, ramped=False, max_points=MAX_POINTS):
    """Run a deck whose control section starts with 'op', trying starts in turn until one converges.

    ngspice solves an operating point by direct iteration, then gmin stepping, then source stepping, then a transient
    (optran's first three entries switch the first three on or off). At ff_hot the whole settled state converges only
    by source stepping, after a direct iteration (about 16 s) and a gmin stepping that fails on the HBT thermal
    limiter's NaN (about 75 s), and ngspice solves that operating point again for every analysis of the deck. So the
    starts run first without gmin stepping, then with it:
      1. the settled state with the kit's thermal nodes left free, direct iteration only (tt: about 2 s);
      2. the whole settled state, direct iteration then source stepping (ss_hot: direct, 4 s; ff_hot: 34 s, not 110 s);
      3. and 4. the same two starts with every stepping, as the sleep state needs (its source stepping fails at tt);
      5. scratch.
    ngspice's own last fallback, a transient operating point, ramps the supplies over 1 us of a 2 us run where a start
    may accept it, and is off elsewhere. Its node voltages are the state that the circuit reaches, so a bench that
    reads only those may accept it (ramped) from the last two starts; an .ac or .noise after it gave results far from
    the transient's in this ngspice, so those benches never do. The first starts never accept it, because at ss_hot it
    reached a state with no gain."""
    def deck(start, steppings, transient_op):
        text = build(start)
        if ".control\nop\n" not in text:
            raise SystemExit(f"the deck {name} does not start its control section with op")
        # a start that may not accept the transient fallback runs without it, so that it fails at its steppings alone
        fallback = f"optran {steppings} 1n 2u 1u" if transient_op else f"optran {steppings} 0 2u 0"
        return stop_on_failure(text.replace(".control\nop\n", f".control\n{fallback}\nop\n"))

    free, whole = without_thermal_nodes(guess), list(guess)
    starts = [(name, free, "1 0 0", False, "the settled state with its thermal nodes free, by direct iteration"),
              (f"{name}_settled", whole, "1 0 1", False, "the whole settled state, by direct iteration and source stepping"),
              (f"{name}_stepped", free, "1 1 1", False, "the settled state with its thermal nodes free, by every stepping"),
              (f"{name}_settled_stepped", whole, "1 1 1", ramped, "the whole settled state, by every stepping"),
              (f"{name}_plain", [], "1 1 1", ramped, "scratch")]
    # a failed first start costs about 16 s at ff_hot, so once it has failed the bench skips it
    if FIRST_START_FAILED:
        starts = starts[1:]
    tried = []
    for deck_name, start, steppings, transient_op, words in starts:
        if (start, steppings, transient_op) in tried:
            continue
        tried.append((start, steppings, transient_op))
        try:
            return simulate(deck_name, deck(start, steppings, transient_op), transient_op=transient_op, max_points=max_points)
        except SystemExit:
            print(f"# {deck_name}: no operating point from {words}")
            if deck_name == name:
                FIRST_START_FAILED.append(name)
    raise SystemExit(f"the deck {name} found no operating point from any start")


FIRST_START_FAILED = []
ANALYSES = ("op", "ac", "noise", "sp", "tran", "dc")


def stop_on_failure(text):
    """The deck with ngspice told to quit as soon as an analysis of its control section fails. Each later analysis
    would solve the failed operating point again through every stepping, about 90 s apiece at ss_hot."""
    head, control = text.split(".control\n", 1)
    lines = []
    for line in control.split("\n"):
        lines.append(line)
        if line.split()[:1] and line.split()[0].lower() in ANALYSES:
            lines += ["if $sim_status ne 0", "quit 1", "end"]
    return head + ".control\n" + "\n".join(lines)


def nodesets(terms):
    return "\n".join(".nodeset " + " ".join(terms[start:start + 8]) for start in range(0, len(terms), 8))


# The kit's thermal nodes (npn13G2: t, rppd: dt). Held by nodesets, they made the direct iteration of the whole
# circuit's operating point fail at tt, and ngspice fell back to gmin and source stepping (110 s); left free, it
# converged in about a second to the same point. At ss_hot the direct iteration needs them.
KIT_THERMAL_NODES = ("t", "dt")


def without_thermal_nodes(terms):
    """Nodeset terms 'v(node)=value' less those of the kit's thermal nodes."""
    def thermal(term):
        node = term.split("=", 1)[0]
        node = node[2:-1] if node.startswith("v(") and node.endswith(")") else node
        return "." in node and node.rsplit(".", 1)[1].lower() in KIT_THERMAL_NODES

    return [term for term in terms if not thermal(term)]


def settled_state(name, fixture):
    """Nodeset terms from the end of a 1 us wake-up transient of a fixture built with logic_levels(wake=True).
    The active operating point of the whole circuit does not converge from scratch at every corner, and this one is the
    state that the circuit itself reaches."""
    # The run keeps every time point of one vector, so that MAX_POINTS bounds the whole transient (a start time would
    # leave the points before it uncounted), and wrnodev writes the last state of every node under its full name.
    state = run_folder() / f"{name}.ic"
    state.unlink(missing_ok=True)
    simulate(name, fixture + f"\n.save v(vdd)\n.control\ntran 1n 1u\nwrnodev {state.name}\n.endc")
    terms = [f"{node}={value:.9g}" for node, value in read_node_state(state).items() if "#" not in node]
    if not terms:
        raise SystemExit(f"the wake-up transient {name} wrote no node voltages")
    return terms


def analog_fixture(code, sel=(1, 0), half=1, guess=(), wake=False):
    """lna_analog on its supplies and the bench's reference, with its logic ports held at a code and mode, and the mixer load.
    The reference is off in sleep, as the bench's would be."""
    ports = " ".join(f"logic_{port.lower()}" for port in LOGIC_VECTOR)
    return "\n".join([
        project_text("netlist/lna_analog.sp"),
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vddd}",
        "vvref vref 0 {vdd}",
        f"iref vref iref_pin {'50u' if sel != (0, 0) else '0'}",
        f"xdut vdd vddd 0 inp inn outp outn iref_pin {ports} cmp_out lna_analog",
        "cmpload cmp_out 0 2f",
        logic_levels(code, sel, half, wake=wake),
        MIXER_LOAD,
        nodesets(guess),
    ])
