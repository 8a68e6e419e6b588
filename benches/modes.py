"""Quiescent VCE of every HBT: the three active modes at the calibrated code, EN low, and VDDD absent.
In each active mode also the side current and how far the start-up's kick stays below its threshold."""

from benches import lnasim
from measure.figures import collector_emitter, read_device_table, read_values, startup_margin

SHIFTED = ["t4h", "t3h", "t2h", "t1h", "t0h", "halfh", "sel1h", "sel0h", "crsth"]

# side current of each active mode at the calibrated code, mA
MODE_CURRENT = {"low": 1.5, "nominal": 2.5, "high": 3.5}

STATES = {
    "low": dict(sel=(0, 1), half=1),
    "nominal": dict(sel=(1, 0), half=1),
    "high": dict(sel=(1, 1), half=1),
    "en_low": dict(sel=(0, 0), half=0, code=0),
}
ACTIVE = ("low", "nominal", "high")
# the start-up's kick PMOS in lna_bias, whose gate is the sense node run
KICK = "@n.xdut.xbias.xmpu.nsg13_hv_pmos"


def fixture(code, sel, half, guess=(), wake=False):
    return lnasim.analog_fixture(code, sel, half, guess, wake) + "\nrsp inp 0 50\nrsn inn 0 50"


def operating_point(name, code, sel, half, guess=()):
    """VCE of every HBT in a state that the operating point defines, which in an active mode must carry its own current."""
    def body(start):
        return "\n".join([fixture(code, sel, half, guess=start),
                           ".control\nop\nlet side_ma = i(l.xdut.lep) * 1e3\nprint side_ma",
                           f"let input_p_vce = {lnasim.side_vce()['p']}",
                           f"let input_n_vce = {lnasim.side_vce()['n']}",
                           "print input_p_vce input_n_vce",
                           "let startup_vdd_v = v(vdd)\nlet startup_run_v = v(xdut.xbias.run)",
                           f"let startup_vth_v = {KICK}[vth]",
                           "print startup_vdd_v startup_run_v startup_vth_v\nshow q : vbe vbc\n.endc"])

    log = lnasim.operating_point_run(f"op_{name}", body, guess, ramped=True)
    if name in MODE_CURRENT:
        side_ma = read_values(log, ["side_ma"])["side_ma"]
        print(f"side_current_{name}_ma = {side_ma:.4f}")
        if abs(side_ma / MODE_CURRENT[name] - 1) > 0.15:
            raise SystemExit(f"the operating point of mode {name} carries {side_ma:.3f} mA a side")
        found = read_values(log, ["startup_vdd_v", "startup_run_v", "startup_vth_v"])
        print(f"startup_margin_{name}_v = {startup_margin(found['startup_vdd_v'], found['startup_run_v'], found['startup_vth_v']):.4f}")
    inputs = read_values(log, ["input_p_vce", "input_n_vce"])
    return collector_emitter(read_device_table(log, ["vbe", "vbc"])), min(inputs.values())


def without_vddd():
    """VCE of every HBT after VDDD falls from the EN-low operating point, and proof that the level shifters keep the IP asleep.
    The VDD domain starts at its own operating point and only the VDDD domain moves, so the state at the end is that
    operating point, reached without asking the solver for the leakage-defined latches of the unpowered shifters."""
    circuit = fixture(0, (0, 0), 0).replace("vvddd vddd 0 {vddd}", "vvddd vddd 0 pwl(0 {vddd} 10n {vddd} 20n 0)")
    levels = [f"meas tran {node}_level find v(xdut.{node}) at=1u" for node in SHIFTED + ["sleep", "vcas"]]
    body = "\n".join([circuit, ".control\ntran 1n 1u", *levels, "meas tran vdd_level find v(vdd) at=1u",
                       "meas tran vddd_level find v(vddd) at=1u", "show q : vbe vbc\n.endc"])
    log = lnasim.simulate("tran_vddd_absent", body)
    found = read_values(log, [f"{node}_level" for node in SHIFTED + ["sleep", "vcas", "vdd", "vddd"]])
    highest = max(found[f"{node}_level"] for node in SHIFTED)
    print(f"shifted_max_vddd_absent_v = {highest:.4f}")
    print(f"vcas_vddd_absent_v = {found['vcas_level']:.4f}")
    if found["vddd_level"] > 0.01 or highest > 0.1 or found["sleep_level"] < 0.9 * found["vdd_level"]:
        raise SystemExit(f"with VDDD absent the level shifters left a control high ({highest:.3f} V) or SLEEP low")
    return collector_emitter(read_device_table(log, ["vbe", "vbc"]))


def main():
    code = lnasim.calibrate()
    print(f"final_code = {code}")
    results = {}
    input_vce = {}
    for name, state in STATES.items():
        state = {"code": code} | state
        # the calibration ends in the nominal mode, so only the other modes need a wake-up of their own
        if name == "nominal":
            guess = lnasim.calibrated_state()
        elif name in ACTIVE:
            guess = lnasim.settled_state(f"wake_{name}", fixture(**state, wake=True))
        else:
            guess = ()
        results[name], input_vce[name] = operating_point(name, **state, guess=guess)
    results["vddd_absent"] = without_vddd()

    least_input = None
    for name, vce in results.items():
        device, highest = max(vce.items(), key=lambda pair: pair[1])
        print(f"vce_max_{name}_v = {highest:.4f}")
        print(f"# highest in {name}: {device}")
        if name in ACTIVE:
            print(f"input_vce_min_{name}_v = {input_vce[name]:.4f}")
            least_input = input_vce[name] if least_input is None else min(least_input, input_vce[name])
    print(f"vce_max_v = {max(max(vce.values()) for vce in results.values()):.4f}")
    print(f"input_vce_min_v = {least_input:.4f}")


if __name__ == "__main__":
    main()
