"""The model at this corner: its parameters from block simulations of the drawn core, the bias strings, the trim
chain and the coupling capacitor at the calibrated operating point, its figures, the transistors' own gain at
5.2 GHz, and at tt the transistors' compression at one drive level."""

import math
import os
import re

import numpy as np

from benches import lnasim
from measure import rf, tones
from measure.figures import read_values
from model import lna_model
from sweeps import compression

FREQUENCY = 5.2e9
# the two tones of the intercept lie one 20 MHz WLAN channel apart, as in the two-tone run of the transistors
TONE_SPACING = 20e6
# the output clips where the cascodes' DC collector current has fallen this far below its value at VDD
KNEE_DB = 1.0
MODE_TARGETS_A = {"low": 1.5e-3, "nominal": 2.5e-3, "high": 3.5e-3}
STRINGS = {"n": "nominal", "l": "low", "h": "high"}
SIDES = {"p": ("bp", "emp", "outp"), "n": ("bn", "emn", "outn")}
OP_NODES = ["vbias", "vcas", "repc", "xbias.vr", "xcore.midp", "xcore.midn"]
# input units over replica units, and the reference that the bench feeds
UNIT_RATIO = 60 / 80
IREF_A = 50e-6
# The transistors' compression is run where its row is judged, to keep CI's time. -10 dBm is where they compress
# by about 0.5 dB at tt, and -30 dBm is the small-signal reference of the same transient.
COMPRESSION_CORNERS = ("tt",)
DRIVE_DBM = -10.0
SMALL_DBM = -30.0
SMALL_DWELL = 10e-9
DRIVE_DWELL = 30e-9
SMALL_WINDOW = 5e-9
# 39 periods of 5.2 GHz
DRIVE_WINDOW = 7.5e-9
# the junction law's sweep of the base-emitter voltage (start, stop, step), which holds the drive at tt up to
# about 10 dBm
LAW_VOLTS = (0.25, 1.05, 0.001)


def netlist_value(text, pattern, name):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise SystemExit(f"the netlist has no {name} ({pattern})")
    return found[1]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise SystemExit(f"not a SPICE number: {text!r}")
    return float(found[1]) * scale.get(found[2] or "", 1.0)


def passives(side, c_cc, r_cc):
    """One side's inductors from lna_analog, its drawn emitter wiring, the coupling capacitor from the block run and
    the bench's mixer load."""
    analog = (lnasim.ROOT / "netlist" / "lna_analog.sp").read_text()
    paths = (lnasim.ROOT / "netlist" / "lna_emitter_paths.sp").read_text()
    value = {name: spice_number(netlist_value(analog, pattern.format(side=side), name)) for name, pattern in {
        "lb": r"^lb{side} \S+ \S+ (\S+)", "r_lb": r"^rlb{side} \S+ \S+ (\S+)", "le": r"^le{side} \S+ \S+ (\S+)",
        "r_le": r"^rle{side} \S+ \S+ (\S+)", "lt": r"^lt{side} \S+ \S+ (\S+)", "r_lt": r"^rlt{side} \S+ \S+ (\S+)"}.items()}
    wiring = {name: spice_number(netlist_value(paths, rf"{name}=(\S+)", name)) for name in ("r_emitter_side", "l_emitter_side")}
    load = {name: spice_number(netlist_value(lnasim.MIXER_LOAD, pattern.format(side=side), name)) for name, pattern in {
        "c_couple": r"^cc{side} \S+ \S+ (\S+)", "r_mixer": r"^rm{side} \S+ \S+ (\S+)", "c_mixer": r"^cm{side} \S+ \S+ (\S+)"}.items()}
    return lna_model.Passives(lb=value["lb"], r_lb=value["r_lb"], le=value["le"] + wiring["l_emitter_side"],
                              r_le=value["r_le"] + wiring["r_emitter_side"], c_cc=c_cc, r_cc=r_cc, lt=value["lt"],
                              r_lt=value["r_lt"], **load)


def corner_conditions():
    header = open(os.environ["SIGNOFF_HEADER"]).read() if os.environ.get("SIGNOFF_HEADER") else ""
    temp = re.search(r"(?im)^\.temp\s+(\S+)", header)
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not temp or not vdd:
        raise SystemExit("the corner's header sets no .temp or vdd")
    return float(temp[1]) + 273.15, float(vdd[1])


def transistors(code, guess):
    """The whole circuit at the calibrated code: its operating point and its gain at 5.2 GHz."""
    def body(start):
        return "\n".join([
            lnasim.analog_fixture(code, guess=start),
            "vin sp sn dc 0 ac 1",
            "rsp sp inp 50",
            "rsn sn inn 50",
            "rdcp sp 0 1g",
            "rdcn sn 0 1g",
            ".control",
            "op",
            "let side_p_ma = i(l.xdut.lep) * 1e3",
            "let side_n_ma = i(l.xdut.len) * 1e3",
            *[f"let op_{node.replace('.', '_')} = v(xdut.{node})" for node in OP_NODES],
            "print side_p_ma side_n_ma " + " ".join(f"op_{node.replace('.', '_')}" for node in OP_NODES),
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let transistor_gain_db = db(v(mixp, mixn) / v(inp, inn))",
            "print transistor_gain_db",
            ".endc",
        ])

    names = ["side_p_ma", "side_n_ma", "transistor_gain_db"] + [f"op_{node.replace('.', '_')}" for node in OP_NODES]
    return read_values(lnasim.operating_point_run("transistors", body, guess), names)


def core_block(state):
    """The drawn core alone on ideal DC sources at the circuit's operating point: its six-port admittance at f, 2f
    and the tone spacing, the coupling capacitor's, and the side current's response to a common DC voltage in series
    with the emitters, which is the bias network's DC feedback seen from the junction. Returns the figures, the
    three frequencies and the three 7 x 7 matrices."""
    ports = [node for side in ("p", "n") for node in SIDES[side]]
    lines = [
        lnasim.project_text("netlist/lna_emitter_paths.sp"),
        "vvdd vdd 0 {vdd}",
        f"vvbias vbias 0 {state['op_vbias']:.9g}",
        f"vvcas vcas 0 {state['op_vcas']:.9g}",
        f"vrepc repc 0 {state['op_repc']:.9g}",
        "xcore vdd 0 outp outn bp bn emp emn vcas vbias repc repg lna_core",
        "vrep repg repg_sense 0",
        "rwrep repg_sense 0 {r_emitter_replica}",
        "vtest series 0 0",
        # dc paths of the emitters and the tank nodes, open at the signal
        "lep emp ep 1", "rep ep ep_series {r_emitter_side}", "rlep ep_series ep_source 1.56", "eseriesp ep_source 0 series 0 1",
        "len emn en 1", "ren en en_series {r_emitter_side}", "rlen en_series en_source 1.56", "eseriesn en_source 0 series 0 1",
        "lop vdd outp 1", "lon vdd outn 1",
    ]
    for index, node in enumerate(ports, 1):
        lines += [f"vport{index} port{index} 0 dc 0 ac 0 portnum {index} z0 50", f"cport{index} port{index} {node} 1"]
    lines += ["vport7 port7 0 dc 0 ac 0 portnum 7 z0 50", "xcc port7 0 cap_cmim w=45u l=45u"]
    names = [f"Y_{row}_{column}" for row in range(1, 8) for column in range(1, 8)]
    parts = [f"let {name.lower()}_re = real({name})\nlet {name.lower()}_im = imag({name})" for name in names]
    columns = " ".join(f"{name.lower()}_re {name.lower()}_im" for name in names)
    analog = (lnasim.ROOT / "netlist" / "lna_analog.sp").read_text()
    copied = [r"(?m)^xccp INP INPC cap_cmim w=45u l=45u$", r"(?m)^xccn INN INNC cap_cmim w=45u l=45u$",
              r"(?m)^rlep lepr GND 1.56$", r"(?m)^rlen lenr GND 1.56$"]
    if not all(re.search(pattern, analog) for pattern in copied):
        raise SystemExit("lna_analog.sp no longer has the coupling capacitors or LE's resistances that the core block copies")
    lines += [
        ".control",
        "op",
        "let block_side_p_ma = i(lep) * 1e3",
        "let block_side_n_ma = i(len) * 1e3",
        "let block_base_ua = -i(vvbias) * 1e6",
        "let block_replica_ma = i(vrep) * 1e3",
        "let block_midp = v(xcore.midp)",
        "let block_bp = v(bp)",
        "let block_bn = v(bn)",
        "print block_side_p_ma block_side_n_ma block_base_ua block_replica_ma block_midp block_bp block_bn",
        # lin 2 gives one point in this ngspice, so the run keeps f and 2f of three
        f"sp lin 3 {FREQUENCY:g} {2 * FREQUENCY:g}",
        *parts,
        f"wrdata core.txt {columns}",
        f"sp lin 3 {TONE_SPACING:g} {2 * TONE_SPACING:g}",
        *parts,
        f"wrdata core_spacing.txt {columns}",
        "dc vtest -1m 1m 1m",
        "let dc_conductance_p = (i(lep)[0] - i(lep)[2]) / 2e-3",
        "let dc_conductance_n = (i(len)[0] - i(len)[2]) / 2e-3",
        "print dc_conductance_p dc_conductance_n",
        ".endc",
    ]
    log = lnasim.simulate("core_block", "\n".join(lines))
    values = read_values(log, ["block_side_p_ma", "block_side_n_ma", "block_base_ua", "block_replica_ma", "block_midp",
                               "block_bp", "block_bn",
                               "dc_conductance_p", "dc_conductance_n"])
    matrices = {}
    for name, low in (("core", FREQUENCY), ("core_spacing", TONE_SPACING)):
        frequency, columns = rf.read_wrdata(lnasim.run_folder() / f"{name}.txt")
        if len(frequency) != 3 or len(columns) != 2 * len(names) or not np.allclose(frequency[[0, 2]], [low, 2 * low]):
            raise SystemExit(f"{name}.txt holds {len(frequency)} frequencies and {len(columns)} columns")
        admittance = np.array([columns[2 * index] + 1j * columns[2 * index + 1] for index in range(len(names))]).T
        matrices[name] = (frequency[[0, 2]], admittance.reshape(3, 7, 7)[[0, 2]])
    (frequency, admittance), (spacing_frequency, spacing) = matrices["core"], matrices["core_spacing"]
    return values, np.append(frequency, spacing_frequency[0]), np.concatenate([admittance, spacing[:1]])


def cold_core(netlist):
    """The netlist's lna_core as lna_core_cold, with self-heating off in every HBT that has it on, nested
    subcircuits included."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+lna_core\s", line)]
    if len(starts) != 1:
        raise SystemExit(f"the netlist defines lna_core {len(starts)} times, not once")
    depth, block = 0, []
    for line in lines[starts[0]:]:
        if re.match(r"(?i)^\.subckt\s", line):
            depth += 1
        elif re.match(r"(?i)^\.ends\b", line):
            depth -= 1
        block.append(line)
        if depth == 0:
            break
    else:
        raise SystemExit("lna_core has no closing .ends in the netlist")
    block[0] = re.sub(r"(?i)^\.subckt\s+lna_core\s", ".subckt lna_core_cold ", block[0])
    block[-1] = ".ends lna_core_cold"
    changed = 0
    for index, line in enumerate(block):
        if (not line.lstrip().startswith("*") and re.search(r"(?i)\snpn13g2\s", line + " ")
                and not re.search(r"(?i)\bselft\s*=", line)):
            block[index] = line + " selft=0"
            changed += 1
    if changed == 0:
        raise SystemExit("lna_core has no npn13G2 with self-heating to turn off")
    return "\n".join(block)


def junction_laws(state):
    """Each side's input units' emitter and base DC currents against the base-emitter voltage: the drawn core with
    self-heating off, its emitters grounded, and both bases and VBIAS on one swept source so that RB carries
    nothing; VCAS and REPC sit at the circuit's operating point. Returns the voltages and, by side, the emitter and
    base currents."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST must be set; run this bench through signoff")
    lines = [
        lnasim.project_text("netlist/lna_emitter_paths.sp"),
        cold_core(open(netlist).read()),
        "vvdd vdd 0 {vdd}",
        f"vbase base 0 {state['op_vbias']:.9g}",
        "evbias vbias 0 base 0 1",
        "vbp base bp 0", "vbn base bn 0",
        "vemp emp 0 0", "vemn emn 0 0",
        f"vvcas vcas 0 {state['op_vcas']:.9g}",
        f"vrepc repc 0 {state['op_repc']:.9g}",
        "rwrep repg 0 {r_emitter_replica}",
        "xcore vdd 0 vdd vdd bp bn emp emn vcas vbias repc repg lna_core_cold",
        ".control",
        f"dc vbase {LAW_VOLTS[0]:g} {LAW_VOLTS[1]:g} {LAW_VOLTS[2]:g}",
        "let emitter_p = i(vemp)", "let emitter_n = i(vemn)", "let base_p = i(vbp)", "let base_n = i(vbn)",
        "set numdgt = 12",
        "wrdata law.txt emitter_p emitter_n base_p base_n",
        ".endc",
    ]
    lnasim.simulate("junction_law", "\n".join(lines))
    volts, columns = rf.read_wrdata(lnasim.run_folder() / "law.txt")
    if len(columns) != 4 or not np.allclose(volts[[0, -1]], LAW_VOLTS[:2]):
        raise SystemExit(f"law.txt holds {len(columns)} currents from {volts[0]:.3f} to {volts[-1]:.3f} V")
    emitter_p, emitter_n, base_p, base_n = columns
    return volts, {"p": (emitter_p, base_p), "n": (emitter_n, base_n)}


def half_circuit(y, side, mode="differential"):
    """Half circuit of one side from the six-port: its own ports less the other side's for the differential mode,
    and plus them for the common mode, in which both sides move together."""
    own, other = ([0, 1, 2], [3, 4, 5]) if side == "p" else ([3, 4, 5], [0, 1, 2])
    sign = {"differential": -1, "common": 1}[mode]
    return y[np.ix_(own, own)] + sign * y[np.ix_(own, other)]


def output_knee(state, vdd):
    """Tank-node voltage at which the cascodes' DC collector current has fallen KNEE_DB below its value at VDD: the
    drawn core on ideal DC sources with VDD and both tank nodes on one swept source, so that the tank resistors
    carry nothing, and the emitters on LE's and their wiring's resistance."""
    lines = [
        lnasim.project_text("netlist/lna_emitter_paths.sp"),
        f"vout out 0 {vdd:.9g}",
        f"vvbias vbias 0 {state['op_vbias']:.9g}",
        f"vvcas vcas 0 {state['op_vcas']:.9g}",
        f"vrepc repc 0 {state['op_repc']:.9g}",
        "xcore out 0 out out bp bn emp emn vcas vbias repc repg lna_core",
        "rwrep repg 0 {r_emitter_replica}",
        "rep emp ep {r_emitter_side}", "rlep ep 0 1.56",
        "ren emn en {r_emitter_side}", "rlen en 0 1.56",
        ".control",
        "op",
        f"dc vout {vdd:.9g} 0 -0.005",
        "let collector_ma = -i(vout) * 1e3",
        "wrdata knee.txt collector_ma",
        ".endc",
    ]
    lnasim.simulate("knee", "\n".join(lines))
    voltage, (current,) = rf.read_wrdata(lnasim.run_folder() / "knee.txt")
    side_sum = state["side_p_ma"] + state["side_n_ma"]
    if abs(current[0] / side_sum - 1) > 0.02:
        raise SystemExit(f"the cascodes carry {current[0]:.4f} mA at VDD in the knee run, the circuit {side_sum:.4f} mA")
    falling = np.nonzero(current < current[0] * 10 ** (-KNEE_DB / 20))[0]
    if falling.size == 0:
        raise SystemExit(f"the cascodes' current never falls {KNEE_DB} dB down to 0 V")
    index = falling[0]
    target = current[0] * 10 ** (-KNEE_DB / 20)
    return float(np.interp(target, [current[index], current[index - 1]], [voltage[index], voltage[index - 1]]))


def string_resistances(vr):
    """Each mode's rppd string at this corner, driven at the reference's VBE, as the block that sets its current."""
    bias = (lnasim.ROOT / "netlist" / "lna_bias.sp").read_text()
    strings = {}
    for letter, mode in STRINGS.items():
        found = re.findall(rf"(?m)^xr{letter}\d+ (\S+) (\S+) GND (rppd w=\S+ l=\S+ b=0)$", bias)
        if len(found) < 2 or found[0][0] != "vr":
            raise SystemExit(f"lna_bias.sp has no string of the {mode} mode starting at vr")
        strings[mode] = found
    lines = []
    for mode, found in strings.items():
        lines.append(f"v{mode} {mode}_vr 0 {vr:.9g}")
        for index, (top, bottom, device) in enumerate(found):
            upper = f"{mode}_vr" if top == "vr" else f"{mode}_{top}"
            lower = "0" if index == len(found) - 1 else f"{mode}_{bottom}"
            lines.append(f"x{mode}{index} {upper} {lower} 0 {device}")
    lines += [".control", "op", *[f"let r_{mode} = {vr:.9g} / -i(v{mode})" for mode in strings],
              "print " + " ".join(f"r_{mode}" for mode in strings), ".endc"]
    log = lnasim.simulate("strings", "\n".join(lines))
    values = read_values(log, [f"r_{mode}" for mode in strings])
    return {mode: values[f"r_{mode}"] for mode in strings}


# the trim law's transient holds the calibrated code this long before its first step
LAW_START = 50e-9


def corner_vddd():
    header = open(os.environ["SIGNOFF_HEADER"]).read() if os.environ.get("SIGNOFF_HEADER") else ""
    found = re.search(r"(?im)^\.param\s+vddd\s*=\s*(\S+)", header)
    if not found:
        raise SystemExit("the corner's header sets no vddd")
    return float(found[1])


def trim_law(code, guess, vddd):
    """Side and replica emitter currents of the whole analog circuit with its logic ports at code 0, at the top code,
    and at the top code with HALF on: the DAC's law as the replica sees it.
    One transient starts at the calibrated state and steps the logic ports through the three settings, each held for
    400 ns and read over its last 50 ns, because operating points at code 0 from the calibrated state failed their
    quick starts and took minutes of stepping."""
    r_replica = spice_number(netlist_value((lnasim.ROOT / "netlist" / "lna_emitter_paths.sp").read_text(),
                                           r"r_emitter_replica=(\S+)", "r_emitter_replica"))
    settings = [("zero", 0, 0), ("top", 31, 0), ("half", 31, 1)]
    hold, edge = 400e-9, 1e-9

    def source(port, levels):
        points = [(0.0, levels[0])]
        for index, level in enumerate(levels[1:]):
            switch = LAW_START + index * hold
            points += [(switch, points[-1][1]), (switch + edge, level)]
        return f"vlogic_{port} logic_{port}_src 0 pwl(" + " ".join(f"{time:.4g} {level:g}" for time, level in points) + ")"

    def body(start):
        fixture = lnasim.analog_fixture(code, half=1, guess=start).split("\n")
        for index in range(5):
            levels = [vddd * ((value >> index) & 1) for value in [code] + [setting[1] for setting in settings]]
            fixture = [source(f"t{index}", levels) if line.startswith(f"vlogic_t{index} ") else line for line in fixture]
        levels = [vddd] + [vddd * setting[2] for setting in settings]
        fixture = [source("half", levels) if line.startswith("vlogic_half ") else line for line in fixture]
        lines = [*fixture, ".control", "op", f"tran 1n {LAW_START + len(settings) * hold:.4g}"]
        for index, (name, _, _) in enumerate(settings):
            window = f"from={LAW_START + (index + 1) * hold - 50e-9:.4g} to={LAW_START + (index + 1) * hold:.4g}"
            lines += [f"meas tran law_{name}_replica_v avg v(xdut.repg) {window}",
                      f"meas tran law_{name}_side_p avg i(l.xdut.lep) {window}",
                      f"meas tran law_{name}_side_n avg i(l.xdut.len) {window}",
                      f"let law_{name}_replica_ma = law_{name}_replica_v / {r_replica:.6g} * 1e3",
                      f"let law_{name}_side_p_ma = law_{name}_side_p * 1e3",
                      f"let law_{name}_side_n_ma = law_{name}_side_n * 1e3",
                      f"print law_{name}_replica_ma law_{name}_side_p_ma law_{name}_side_n_ma"]
        return "\n".join(lines + [".endc"])

    names = [f"law_{name}_{part}" for name, _, _ in settings for part in ("replica_ma", "side_p_ma", "side_n_ma")]
    return read_values(lnasim.operating_point_run("trim_law", body, guess), names)


def comparator_trip(state):
    """Replica collector current at which lna_comparator alone decides, from a DC sweep of a current sunk through a
    replica cascode of 20 units on the circuit's VCAS, with CRST low. Returns it and the trip that the mirror's
    finger count and the bench's reference set."""
    comparator = (lnasim.ROOT / "netlist" / "lna_comparator.sp").read_text()
    fingers = (10 * len(re.findall(r"(?m)^xmp1\w+ pdrain_in pgate VDD mirror_ten$", comparator)),
               len(re.findall(r"(?m)^xmp2\w+ pdrain_out pgate VDD mirror_finger", comparator)))
    if min(fingers) == 0:
        raise SystemExit("lna_comparator.sp no longer has the replica mirror's fingers that the trip is set from")
    designed = IREF_A * fingers[0] / fingers[1]
    lines = [
        "vvdd vdd 0 {vdd}",
        "vvref vref 0 {vdd}",
        f"iref vref iref_pin {IREF_A:g}",
        f"vvcas vcas 0 {state['op_vcas']:.9g}",
        "xcomparator vdd 0 repc iref_pin 0 0 cmp lna_comparator",
        "vsense repc_cascode repc 0",
        *[f"xq{index} repc_cascode vcas e 0 npn13G2 Nx=1" for index in range(1, 21)],
        f"irep e 0 dc {designed:.6g}",
        ".control",
        f"dc irep {0.97 * designed:.6g} {1.03 * designed:.6g} {0.0005 * designed:.6g}",
        "let repc_ma = -i(vsense) * 1e3",
        "let cmp_v = v(cmp)",
        "wrdata trip.txt repc_ma cmp_v",
        ".endc",
    ]
    lnasim.simulate("comparator_trip", "\n".join(lines))
    _, (repc_ma, cmp_v) = rf.read_wrdata(lnasim.run_folder() / "trip.txt")
    _, vdd = corner_conditions()
    high = cmp_v > 0.5 * vdd
    crossings = np.nonzero(high[1:] != high[:-1])[0]
    if crossings.size != 1 or high[0] == high[-1]:
        raise SystemExit(f"the comparator's output crosses half VDD {crossings.size} times in its DC sweep, not once")
    index = crossings[0]
    trip = np.interp(0.5 * vdd, sorted(cmp_v[index:index + 2]),
                     repc_ma[index:index + 2] if cmp_v[index] < cmp_v[index + 1] else repc_ma[index:index + 2][::-1])
    return 1e-3 * float(trip), designed


def transistor_compression(code, guess):
    """Transducer gain of the whole circuit at SMALL_DBM, then at DRIVE_DBM, in one transient from the calibrated
    state, and its settled fall between them."""
    emfs = [tones.emf_volts(SMALL_DBM), tones.emf_volts(DRIVE_DBM)]
    edge = compression.EDGE
    stop = SMALL_DWELL + DRIVE_DWELL
    pwl = (f"pwl(0 {emfs[0]:.6e} {SMALL_DWELL:.6e} {emfs[0]:.6e} {SMALL_DWELL + edge:.6e} {emfs[1]:.6e} "
           f"{stop:.6e} {emfs[1]:.6e})")
    time, port, mixer, emf = compression.tone_run("drive", code, guess, pwl,
                                                  f"sin({2 * math.pi * FREQUENCY:.10e} * time)", stop)
    small, _ = compression.level_gains(time, port, mixer, emf, FREQUENCY, (SMALL_DWELL - SMALL_WINDOW, SMALL_DWELL))
    print(f"# transistors' transducer gain at {SMALL_DBM:g} dBm: {small:.4f} dB")

    # After the step the rectified base current moves the input bias through RB on the base node's capacitance,
    # some 20 ns at tt, so the gain is still falling at the end. The settled gain comes from its last three windows.
    starts = [stop - (3 - index) * DRIVE_WINDOW for index in range(3)]
    gains = [compression.level_gains(time, port, mixer, emf, FREQUENCY, (start, start + DRIVE_WINDOW))[0] for start in starts]
    settled, time_constant = tones.settled_gain_db(gains, DRIVE_WINDOW)
    print(f"# drive windows from {starts[0] * 1e9:.1f} ns: " + " ".join(f"{gain:.4f}" for gain in gains) + " dB")
    print(f"# drift time constant {time_constant * 1e9:.2f} ns, settled gain {settled:.4f} dB")
    print(f"transistor_compression_last_window_db = {small - gains[-1]:.4f}")
    return small - settled


def main():
    temperature_k, vdd = corner_conditions()
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    guess = lnasim.calibrated_state()
    state = transistors(code, guess)
    block, frequency, admittance = core_block(state)
    knee = output_knee(state, vdd)
    print(f"output_knee_v = {knee:.4f}")

    # the block must sit where the whole circuit does
    for side in ("p", "n"):
        whole, alone = state[f"side_{side}_ma"], block[f"block_side_{side}_ma"]
        print(f"side_{side}_current_ma = {whole:.4f}")
        if abs(alone / whole - 1) > 0.005:
            raise SystemExit(f"the core block carries {alone:.4f} mA on side {side}, the circuit {whole:.4f} mA")

    w = 2 * math.pi * frequency[0]
    y_cc = admittance[0, 6, 6]
    emitter_total = 1e-3 * (block["block_side_p_ma"] + block["block_side_n_ma"] + block["block_replica_ma"])
    beta = emitter_total / (1e-6 * block["block_base_ua"]) - 1
    print(f"beta = {beta:.1f}")
    law_volts, law_currents = junction_laws(state)

    figures = {}
    halves = []
    large_signal = {}
    for side in ("p", "n"):
        elements = passives(side, c_cc=y_cc.imag / w, r_cc=(1 / y_cc).real)
        core = lna_model.Core.from_admittance(frequency[0], half_circuit(admittance[0], side))
        # the even-order products of a differential drive, at 2f and at the tone spacing, are common-mode
        core_2f = lna_model.Core.from_admittance(frequency[1], half_circuit(admittance[1], side, "common"))
        core_spacing = lna_model.Core.from_admittance(frequency[2], half_circuit(admittance[2], side, "common"))
        halves.append((core, elements))
        collector = 1e-3 * state[f"side_{side}_ma"] * beta / (beta + 1)
        headroom = vdd - knee
        bias = lna_model.Bias(collector_a=collector, temperature_k=temperature_k,
                              dc_conductance=block[f"dc_conductance_{side}"], headroom_v=headroom, beta=beta)
        # the side's junction law, centred on its operating current; RB from the block's drop across it
        emitter_law, base_law = law_currents[side]
        centred = lna_model.JunctionLaw(volts=tuple(law_volts), emitter_a=tuple(emitter_law), base_a=tuple(base_law),
                                        operating_a=1e-3 * state[f"side_{side}_ma"], base_ohm=0, emitter_ohm=0)
        base_ohm = (state["op_vbias"] - block[f"block_b{side}"]) / float(centred.base(centred.centre_v))
        law = lna_model.JunctionLaw(volts=tuple(law_volts), emitter_a=tuple(emitter_law), base_a=tuple(base_law),
                                    operating_a=1e-3 * state[f"side_{side}_ma"], base_ohm=base_ohm,
                                    emitter_ohm=elements.r_le)
        print(f"# side {side} junction law: centre {law.centre_v:.4f} V, gm {law.collector_slope() * 1e3:.2f} mS "
              f"({law.collector_slope() / bias.g1:.4f} of IC / VT), RB {base_ohm:.0f} ohm, RE {law.emitter_ohm:.3f} ohm")
        large_signal[side] = (core, elements, bias, core_2f, law)
        figures[side] = {
            "gain_db": lna_model.gain_db(core, elements),
            "s11_db": lna_model.input_reflection_db(core, elements),
            "nf_db": lna_model.noise_figure_db(core, elements, bias),
            "iip3_dbm": lna_model.iip3_dbm(core, elements, bias, core_2f, core_spacing),
        }
        try:
            figures[side]["p1db_dbm"] = lna_model.p1db_dbm(core, elements, bias, core_2f, law=law)
        except ValueError as error:
            print(f"# side {side} has no 1 dB point: {error}")
        print(f"# side {side}: c_be {core.y_be.imag / w * 1e15:.1f} fF, c_b0 {core.y_b0.imag / w * 1e15:.1f} fF, "
              f"c_e0 {core.y_e0.imag / w * 1e15:.1f} fF, gm {abs(core.gm) * 1e3:.2f} mS at {math.degrees(np.angle(core.gm)):.1f} deg, "
              f"alpha {abs(core.alpha):.4f} at {math.degrees(np.angle(core.alpha)):.1f} deg, "
              f"c_mu {core.y_mu.imag / w * 1e15:.1f} fF, output {1 / core.y_out.real:.0f} ohm with {core.y_out.imag / w * 1e15:.1f} fF, "
              f"dc series {bias.dc_resistance:.2f} ohm, headroom {headroom:.3f} V")
        # one line a side, so that signoff's summary keeps the figures below
        print(f"# side {side}: " + ", ".join(f"{name} {value:.4f}" for name, value in figures[side].items()))
        if side == "p":
            curve = []
            for level in np.arange(-40, 11, 1.0):
                try:
                    curve.append((level, lna_model.compression_curve(core, elements, bias, [level], core_2f, law)[0]))
                except ValueError as error:
                    print(f"# the model's curve stops below {level:g} dBm: {error}")
                    break
            table = "\n".join(f"{level:.1f} {value:.4f}" for level, value in curve)
            (lnasim.run_folder() / "compression.txt").write_text("# level_dbm transducer_gain_db, model, side p\n" + table + "\n")

    # gain and match of the pair at its port; noise, compression and intercept are the worse side's
    model_gain, model_s11 = lna_model.differential(halves)
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"transistor_gain_db = {state['transistor_gain_db']:.4f}")
    print(f"model_s11_db = {model_s11:.4f}")
    print(f"model_nf_db = {max(figures[side]['nf_db'] for side in figures):.4f}")
    print(f"gain_error_db = {abs(model_gain - state['transistor_gain_db']):.4f}")
    compressing = [figures[side]["p1db_dbm"] for side in figures if "p1db_dbm" in figures[side]]
    if not compressing:
        raise SystemExit("neither side's gain falls 1 dB by 20 dBm, so the model gives no P1dB")
    print(f"p1db_dbm = {min(compressing):.4f}")
    print(f"iip3_dbm = {min(figures[side]['iip3_dbm'] for side in figures):.4f}")

    # the worse side's compression at the drive level against the transistors', as an error of input level
    if os.environ.get("SIGNOFF_CORNER") in COMPRESSION_CORNERS:
        measured = transistor_compression(code, guess)
        print(f"transistor_compression_db = {measured:.4f}")
        model_compression = {side: lna_model.compression_db(*large_signal[side][:3], DRIVE_DBM, large_signal[side][3], SMALL_DBM,
                                                            law=large_signal[side][4])
                             for side in large_signal}
        worse = max(model_compression, key=model_compression.get)
        print(f"model_compression_db = {model_compression[worse]:.4f}")
        if not measured > 0:
            raise SystemExit(f"the transistors' gain did not fall from {SMALL_DBM} to {DRIVE_DBM} dBm ({measured:.4f} dB)")
        core, elements, bias, core_2f, junction = large_signal[worse]
        reference = lna_model.compression_curve(core, elements, bias, [SMALL_DBM], core_2f, junction)[0]
        level = lna_model.level_at_compression(
            lambda at: reference - lna_model.compression_curve(core, elements, bias, [at], core_2f, junction)[0], measured,
            SMALL_DBM)
        print(f"# the model compresses that far at {level:.4f} dBm")
        print(f"compression_error_db = {abs(level - DRIVE_DBM):.4f}")

    # the nominal trim from its own chain: the DAC's law, the comparator's trip and the replica's tracking
    law = trim_law(code, guess, corner_vddd())
    trip, designed_trip = comparator_trip(state)
    step = (law["law_top_replica_ma"] - law["law_zero_replica_ma"]) * 1e-3 / 31
    chain = lna_model.TrimChain(
        zero_a=1e-3 * law["law_zero_replica_ma"], step_a=step,
        half_lsb=(law["law_half_replica_ma"] - law["law_top_replica_ma"]) * 1e-3 / step,
        trip_a=trip, designed_trip_a=designed_trip, beta=beta, ratio=UNIT_RATIO, target_a=MODE_TARGETS_A["nominal"],
        tracking={side: block[f"block_side_{side}_ma"] / (block["block_replica_ma"] * UNIT_RATIO) for side in ("p", "n")})
    print(f"# trim law: replica {law['law_zero_replica_ma']:.4f} mA at code 0, step {step * 1e6:.2f} uA "
          f"({100 * step / trip:.3f}% of the trip), half cell {chain.half_lsb:.3f} step")
    terms = lna_model.trim_errors_pct(chain)
    # a trip close to a code edge is decided by the comparator's own resolution on transistors, not by this chain
    print(f"model_trip_code = {lna_model.trip_code(chain):.3f}")
    print(f"model_code = {terms.pop('code')}")
    print("# trim terms: " + ", ".join(f"{name} {value:.4f}" for name, value in terms.items()))
    side, nominal_error = lna_model.worse_side_pct(terms)
    print(f"# worse side of the model's trim: {side}")

    # each mode after the nominal trim
    resistances = string_resistances(state["op_xbias_vr"])
    nominal_side = MODE_TARGETS_A["nominal"] * (1 + nominal_error / 100)
    errors = lna_model.mode_errors_pct(resistances, state["op_xbias_vr"], temperature_k, nominal_side, MODE_TARGETS_A)
    for mode, error in errors.items():
        print(f"bias_error_{mode}_pct = {error:.4f}")
    mode, error = lna_model.worst(errors)
    print(f"bias_error_worst_pct = {error:.4f}")
    print(f"# worst mode: {mode}")


if __name__ == "__main__":
    main()
