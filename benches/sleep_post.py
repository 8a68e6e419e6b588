"""Sleep current in both sleep states, the analog supplies from the deck's log and the trim logic from its power file."""

import os
import pathlib

from measure.figures import read_values
from measure.sleep import STATES, logic_current_ua, read_logic_power, sleep_currents

POWER_FILE = "flow/lna_trim_sleep.txt"

log = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
bits = [f"bit{k}_{when}" for k in range(5) for when in ("calibrated", "in_sleep")]
names = [f"{supply}_{state}" for supply in ("ivdd", "ivddd") for state in STATES]
values = read_values(log, names + bits + ["vddd_level", "done_in_sleep"])
vddd = values["vddd_level"]

# the sleep state must be the calibrated one: DONE high and the code held
if values["done_in_sleep"] < 0.5 * vddd:
    raise SystemExit("DONE is low in sleep with EN high")
held = [(values[f"bit{k}_calibrated"] > 0.5 * vddd) == (values[f"bit{k}_in_sleep"] > 0.5 * vddd) for k in range(5)]
if not all(held):
    raise SystemExit("the code changed in sleep with EN high")

power = read_logic_power(POWER_FILE)
analog = {state: (values[f"ivdd_{state}"], values[f"ivddd_{state}"]) for state in STATES}
for state in STATES:
    print(f"logic_{state}_ua = {logic_current_ua(power, state, vddd):.4f}")
for name, value in sleep_currents(analog, power, vddd).items():
    print(f"{name} = {value:.4f}")
