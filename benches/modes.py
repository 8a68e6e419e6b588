"""Quiescent VCE of every HBT: the three active modes at the calibrated code, EN low, and VDDD absent."""

import re

from benches import lnasim
from measure.figures import collector_emitter, read_device_table, read_values

# the input units of the core, by instance name inside lna_core
INPUT_UNIT = re.compile(r"^q\.xdut\.xcore\.xin[pn]\d+\.")
SHIFTED = ["t4h", "t3h", "t2h", "t1h", "t0h", "halfh", "sel1h", "sel0h", "crsth"]
MIXER_LOAD = "ccp outp mixp 2p\nrmp mixp 0 2k\ncmp mixp 0 150f\nccn outn mixn 2p\nrmn mixn 0 2k\ncmn mixn 0 150f"

STATES = {
    "low": dict(sel=(0, 1), half=1),
    "nominal": dict(sel=(1, 0), half=1),
    "high": dict(sel=(1, 1), half=1),
    "en_low": dict(sel=(0, 0), half=0, code=0),
    "vddd_absent": dict(sel=(0, 0), half=0, code=0, vddd="0"),
}
ACTIVE = ("low", "nominal", "high")


def fixture(code, sel, half, vddd="{vddd}", guess=(), wake=False):
    return "\n".join([
        lnasim.project_text("netlist/lna_analog.sp"),
        "vvdd vdd 0 {vdd}",
        f"vvddd vddd 0 {vddd}",
        "vvref vref 0 {vdd}",
        f"iref vref iref_pin {'50u' if sel != (0, 0) else '0'}",
        "rsp inp 0 50",
        "rsn inn 0 50",
        lnasim.analog_instance(),
        lnasim.logic_levels(code, sel, half, vddd, wake=wake),
        MIXER_LOAD,
        lnasim.nodesets(guess),
    ])


def operating_point(name, code, sel, half, vddd="{vddd}", guess=()):
    """VCE of every HBT and the node voltages; with VDDD absent, also proof that the level shifters sent the IP to sleep."""
    def body(start):
        return "\n".join([
            fixture(code, sel, half, vddd, start),
            ".control\nop\nshow q : vbe vbc\nprint all",
            *[f"let {node}_level = v(xdut.{node})\nprint {node}_level" for node in SHIFTED + ["sleep"]],
            "let vdd_level = v(vdd)\nprint vdd_level\n.endc",
        ])

    log = lnasim.operating_point_run(f"op_{name}", body, guess)
    if vddd == "0":
        levels = read_values(log, [f"{node}_level" for node in SHIFTED + ["sleep"]] + ["vdd_level"])
        highest = max(levels[f"{node}_level"] for node in SHIFTED)
        print(f"shifted_max_{name}_v = {highest:.4f}")
        if highest > 0.1 or levels["sleep_level"] < 0.9 * levels["vdd_level"]:
            raise SystemExit(f"with VDDD absent the level shifters left a control high ({highest:.3f} V) or SLEEP low")
    return collector_emitter(read_device_table(log, ["vbe", "vbc"])), node_voltages(log)


def node_voltages(log):
    """Nodeset terms for the plain circuit nodes that 'print all' listed."""
    found = re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)$", log)
    return [f"v({node})={value}" for node, value in found if not node.startswith(("n.", "q.")) and not node.endswith("_level")]


def main():
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    worst_high, least_input, asleep = 0.0, None, ()
    for name, state in STATES.items():
        state = {"code": code} | state
        if name in ACTIVE:
            guess = lnasim.settled_state(f"wake_{name}", fixture(**state, wake=True))
        else:
            # without VDDD the state rests on leakage alone, so its operating point starts from the one with EN low
            guess = asleep if name == "vddd_absent" else ()
        vce, nodes = operating_point(name, **state, guess=guess)
        asleep = nodes if name == "en_low" else asleep
        device, highest = max(vce.items(), key=lambda pair: pair[1])
        print(f"vce_max_{name}_v = {highest:.4f}")
        print(f"# highest in {name}: {device}")
        worst_high = max(worst_high, highest)
        if name in ACTIVE:
            inputs = [value for device, value in vce.items() if INPUT_UNIT.match(device)]
            if not inputs:
                raise SystemExit("no input unit of the core found among the HBTs")
            print(f"input_vce_min_{name}_v = {min(inputs):.4f}")
            least_input = min(inputs) if least_input is None else min(least_input, min(inputs))
    print(f"vce_max_v = {worst_high:.4f}")
    print(f"input_vce_min_v = {least_input:.4f}")


if __name__ == "__main__":
    main()
