import pathlib

import pytest

from layout import quiet_dummies

CASE = pathlib.Path(__file__).parent / "cases" / "extracted_dummies.spice"


def quieted_names(text):
    lines = text.split("\n")
    names = []
    for k, line in enumerate(lines):
        if "selft=0" in line:
            card = line if not line.startswith("+") else lines[k - 1]
            names.append(card.split()[0])
    return names


def test_selft_off_on_exactly_the_tied_off_units():
    text = CASE.read_text()
    quiet = quiet_dummies.quiet(text, expected=4)
    assert quieted_names(quiet) == ["X3", "X4", "X5", "X6"]
    assert "selft=1" not in quiet


def test_nothing_else_changes():
    text = CASE.read_text()
    before, after = text.split("\n"), quiet_dummies.quiet(text, expected=4).split("\n")
    assert len(before) == len(after)
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(changed) == 4
    for old, new in changed:
        assert new in (old + " selft=0", old.replace("selft=1", "selft=0"))


def test_a_unit_on_two_nets_is_no_dummy():
    quiet = quiet_dummies.quiet(CASE.read_text(), expected=4)
    line = next(line for line in quiet.split("\n") if line.startswith("X8"))
    assert "selft" not in line


def test_a_missing_dummy_fails():
    text = CASE.read_text().replace("X4 GND GND GND GND npn13g2", "X4 GND GND mid GND npn13g2")
    with pytest.raises(quiet_dummies.NetlistError, match="found 3"):
        quiet_dummies.quiet(text, expected=4)


def test_the_layout_count_is_the_default():
    with pytest.raises(quiet_dummies.NetlistError, match="expected 64"):
        quiet_dummies.quiet(CASE.read_text())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace("X0 mid IN EM GND npn13g2", "X0 mid IN npn13g2"),
    lambda text: "+ nx=1\n" + text.replace(".subckt", "* subckt"),
    lambda text: "",
])
def test_a_garbled_netlist_fails(garble):
    with pytest.raises(quiet_dummies.NetlistError):
        quiet_dummies.quiet(garble(CASE.read_text()), expected=4)


def test_the_command_fails_without_a_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["quiet_dummies", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    assert quiet_dummies.main() == 1
    assert not (tmp_path / "out.spice").exists()
