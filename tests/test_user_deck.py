"""The datasheet's example deck (Simulating the IP), run as it stands there from a folder outside the project, with
capitals in its path and no variable ROOT, as a user of the IP runs it. It takes about two minutes on one thread."""

import os
import pathlib
import re
import subprocess

import pytest

from benches import lnasim
from measure.figures import read_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
MARKERS = ("<!-- example deck: run by tests/test_user_deck.py -->", "<!-- end of example deck -->")
PLACEHOLDER = "/path/to/lna"
# the trim bench at tt with the drawn core extracted (development run i20_trim): calibration time from EN and code
CAL_TIME_US = 0.853
CODE = 14
EN_RISE_US = 0.05


def example_deck(text):
    """The one spice code block between the datasheet's markers."""
    start, end = (text.find(marker) for marker in MARKERS)
    if start < 0 or end < start:
        raise ValueError("the datasheet has no example deck between its markers")
    blocks = re.findall(r"```spice\n(.*?)```", text[start:end], re.S)
    if len(blocks) != 1:
        raise ValueError(f"the example deck's section holds {len(blocks)} spice blocks, not one")
    if PLACEHOLDER not in blocks[0]:
        raise ValueError(f"the example deck does not name the IP's folder as {PLACEHOLDER}")
    return blocks[0]


def test_the_example_deck_is_read_from_between_the_markers():
    deck = f"{PLACEHOLDER}/netlist/lna.sp\n"
    assert example_deck(f"x\n{MARKERS[0]}\n```spice\n{deck}```\n{MARKERS[1]}\n") == deck
    with pytest.raises(ValueError, match="no example deck"):
        example_deck(f"```spice\n{deck}```\n")
    with pytest.raises(ValueError, match="2 spice blocks"):
        example_deck(f"{MARKERS[0]}\n```spice\n{deck}```\n```spice\n{deck}```\n{MARKERS[1]}\n")


def test_the_datasheet_example_calibrates_outside_the_project(tmp_path):
    folder = tmp_path / "User_Decks"
    folder.mkdir()
    logic = ROOT / "build" / "rtl" / "lna_trim"
    assert logic.is_file(), "the trim logic is not compiled; run make rtl"
    # the one step that the datasheet asks for beside the deck: the compiled logic as lna_trim in the working folder
    (folder / "lna_trim").symlink_to(logic)
    (folder / "lna_tt.sp").write_text(example_deck(DATASHEET.read_text()).replace(PLACEHOLDER, str(ROOT)))
    environment = {key: value for key, value in os.environ.items() if key not in ("ROOT", "SPICE_SCRIPTS")}
    done = subprocess.run(["ngspice", "-b", "lna_tt.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (tmp_path / "lna_tt.log").write_text(log)
    # the benches' failure lines, and a model the deck left unloaded or a measure that failed
    problems = re.findall(rf"(?im)^.*(?:{'|'.join(lnasim.FAILURES + ['model issue', 'failed'])}).*$", log)
    assert done.returncode == 0 and not problems, f"exit {done.returncode}: {problems[:5]}"
    values = read_values(log, ["t_done", *[f"t{bit}" for bit in range(5)]])
    vddd = 1.2
    assert values["t_done"] - EN_RISE_US * 1e-6 == pytest.approx(CAL_TIME_US * 1e-6, abs=5e-9)
    code = sum((values[f"t{bit}"] > 0.5 * vddd) << bit for bit in range(5))
    assert code == CODE
