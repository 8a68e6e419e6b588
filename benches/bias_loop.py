"""Loop gain of the VBE-referenced source: the deck bias_loop.sp, with its operating point taken from a wake-up transient."""

import re

from benches import lnasim
from measure.figures import read_values


def main():
    deck = (lnasim.ROOT / "benches" / "bias_loop.sp").read_text().split("\n", 1)[1]
    circuit, control = deck.split(".control", 1)
    circuit = re.sub(r"(?m)^\.nodeset .*\n", "", circuit)

    # the mode bit rises at 10 ns, so the transient starts from sleep, where the operating point is plain
    waking = circuit.replace("vs1 s1 0 {vdd}", "vs1 s1 0 pulse(0 {vdd} 10n 1n 1n 1 2)")
    if waking == circuit:
        raise SystemExit("bias_loop.sp no longer has the source vs1 that sets the mode")
    guess = lnasim.settled_state("wake", waking)

    # the operating point from the wake-up state is fragile at ff_cold, so it takes the benches' sequence of starts
    control = control.replace(".end\n", "").rstrip()
    log = lnasim.operating_point_run("loop", lambda start: circuit + lnasim.nodesets(start) + "\n.control\nop" + control, guess)
    values = read_values(log, ["phase_margin_deg", "crossover_mhz"])
    print(f"phase_margin_deg = {values['phase_margin_deg']:.3f}")
    print(f"crossover_mhz = {values['crossover_mhz']:.3f}")


if __name__ == "__main__":
    main()
