"""Errors of the trim bench's side currents against the 2.5 mA target, from the deck's log."""

import os
import pathlib

from measure.figures import read_values, worst_error_pct

TARGET = 2.5e-3

log = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
values = read_values(log, ["side_p", "side_n", "side_p_untrimmed", "side_n_untrimmed", "replica"])
print(f"current_error_pct = {worst_error_pct([values['side_p'], values['side_n']], TARGET):.4f}")
print(f"untrimmed_error_pct = {worst_error_pct([values['side_p_untrimmed'], values['side_n_untrimmed']], TARGET):.4f}")

# each side against the replica scaled by n/m = 60/80
scaled = values["replica"] * 60 / 80
print(f"replica_tracking_pct = {worst_error_pct([values['side_p'], values['side_n']], scaled):.4f}")
