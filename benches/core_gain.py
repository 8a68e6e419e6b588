"""Gain of the drawn core at 5.2 GHz, biased by the project's own bias, DAC and cascode-bias netlists at a fixed code."""

import numpy as np

from benches import lnasim
from measure import rf
from measure.figures import read_values

# the blocks that lna_analog holds besides the core, as schematics
BLOCKS = ["lna_bias", "lna_trim_dac", "lna_cascode_bias", "lna_comparator", "lna_level_up", "lna_level_down"]
CODE = 16


def fixture(guess=(), wake=False):
    blocks = "\n".join(lnasim.project_text(f"netlist/{block}.sp") for block in BLOCKS)
    return blocks + "\n" + lnasim.analog_fixture(CODE, guess=guess, wake=wake)


def main():
    guess = lnasim.settled_state("wake", fixture(wake=True))

    def body(start):
        return "\n".join([
            fixture(start),
            "vin sp sn dc 0 ac 1",
            "rsp sp inp 50",
            "rsn sn inn 50",
            "rdcp sp 0 1g",
            "rdcn sn 0 1g",
            ".control",
            "op",
            "let side_ma = i(l.xdut.lep) * 1e3",
            "print side_ma",
            "ac lin 21 5.15e9 5.35e9",
            "let gain_db = db(v(mixp, mixn) / v(inp, inn))",
            "wrdata ac.txt gain_db",
            ".endc",
        ])

    log = lnasim.operating_point_run("ac", body, guess)
    side_ma = read_values(log, ["side_ma"])["side_ma"]
    print(f"side_current_ma = {side_ma:.4f}")

    # untrimmed, the side current may sit some 25% off, but not in a state that the reference never left
    if not 1.5 < side_ma < 3.5:
        raise SystemExit(f"the operating point carries {side_ma:.3f} mA a side at code {CODE}")
    frequency, (gain_db,) = rf.read_wrdata(lnasim.run_folder() / "ac.txt")
    print(f"gain_min_db = {rf.gain_min_db(frequency, gain_db):.4f}")
    print(f"gain_db = {float(np.interp(5.2e9, frequency, gain_db)):.4f}")


if __name__ == "__main__":
    main()
