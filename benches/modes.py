"""Quiescent VCE of every HBT: the three active modes at the calibrated code, EN low, and VDDD absent."""

import re

from benches import lnasim
from measure.figures import collector_emitter, read_device_table

# the input units of the core, by instance name inside lna_core
INPUT_UNIT = re.compile(r"^q\.xdut\.xcore\.xin[pn]\d+\.")

STATES = {
    "low": dict(sel=(0, 1), half=1),
    "nominal": dict(sel=(1, 0), half=1),
    "high": dict(sel=(1, 1), half=1),
    "en_low": dict(sel=(0, 0), half=0, code=0),
    "vddd_absent": dict(sel=(0, 0), half=0, code=0, vddd="0"),
}
ACTIVE = ("low", "nominal", "high")


def operating_point(name, code, sel, half, vddd="{vddd}"):
    body = "\n".join([
        lnasim.project_text("netlist/lna_analog.sp"),
        "vvdd vdd 0 {vdd}",
        f"vvddd vddd 0 {vddd}",
        "vvref vref 0 {vdd}",
        f"iref vref iref_pin {'50u' if sel != (0, 0) else '0'}",
        "rsp inp 0 50",
        "rsn inn 0 50",
        lnasim.analog_instance(),
        lnasim.logic_levels(code, sel, half, vddd),
        "ccp outp mixp 2p\nrmp mixp 0 2k\ncmp mixp 0 150f\nccn outn mixn 2p\nrmn mixn 0 2k\ncmn mixn 0 150f",
        ".control\nop\nshow q : vbe vbc\n.endc",
    ])
    return collector_emitter(read_device_table(lnasim.simulate(f"op_{name}", body), ["vbe", "vbc"]))


def main():
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    worst_high, least_input = 0.0, None
    for name, state in STATES.items():
        state = {"code": code} | state
        vce = operating_point(name, **state)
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
