import klayout.db as db
import pytest

from layout import rule_check


def write(tmp_path, shapes):
    """shapes: (layer, left, bottom, right, top) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, left, bottom, right, upper in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return path


def rules(path):
    return [rule for rule, _ in rule_check.check(path)]


def tie(left, bottom):
    return [(rule_check.ACTIV, left, bottom, left + 1, bottom + 1), (rule_check.PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)]


# latch-up reach

@pytest.mark.parametrize("gap, faults", [(18.5, 0), (19.5, 1)])
def test_n_active_near_and_far_from_a_tie(tmp_path, gap, faults):
    # the far edge of the n+ square lies gap + 1 um from the tie
    path = write(tmp_path, tie(0, 0) + [(rule_check.ACTIV, 1 + gap, 0, 2 + gap, 1)])
    assert rules(path).count("LU.b") == faults


def test_every_part_of_a_long_n_active_counts(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(rule_check.ACTIV, 5, 0, 40, 1)])
    assert rules(path) == ["LU.b"]


def test_n_active_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(rule_check.ACTIV, 40, 0, 41, 1), (rule_check.NWELL, 38, -2, 43, 3)])
    assert rules(path) == []


def test_n_active_with_no_tie_at_all(tmp_path):
    assert rules(write(tmp_path, [(rule_check.ACTIV, 0, 0, 1, 1)])) == ["LU.b"]


# space beside wide lines

def pair(layer, width, gap, run, other_width=0.2, length=None):
    length = length or run + 4
    return [(layer, 0, 0, width, length), (layer, width + gap, 2, width + gap + other_width, 2 + run)]


@pytest.mark.parametrize("layer, width, gap, run, faults", [
    (rule_check.METALS["Metal1"], 0.5, 0.21, 5, 1),
    (rule_check.METALS["Metal1"], 0.5, 0.23, 5, 0),
    (rule_check.METALS["Metal1"], 0.5, 0.21, 0.9, 0),
    (rule_check.METALS["Metal1"], 0.28, 0.21, 5, 0),
    (rule_check.METALS["Metal3"], 0.5, 0.23, 5, 1),
    (rule_check.METALS["Metal3"], 0.5, 0.25, 5, 0),
    (rule_check.METALS["Metal5"], 0.35, 0.23, 5, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, gap, run, faults):
    assert len(rules(write(tmp_path, pair(layer, width, gap, run)))) == faults


@pytest.mark.parametrize("gap, faults", [(0.225, 1), (0.25, 0)])
def test_two_wide_lines_side_by_side(tmp_path, gap, faults):
    # a 4 um trunk beside a 1.85 um drop, both wide, as the base trunk and a replica cascode's drop lie
    path = write(tmp_path, pair(rule_check.METALS["Metal5"], 4.0, gap, 20, other_width=1.85))
    assert rules(path).count("Metal5 space 0.24 beside wider than 0.39") == faults


@pytest.mark.parametrize("name", ["Metal1", "Metal2"])
@pytest.mark.parametrize("gap, faults", [(0.5, 1), (0.65, 0)])
def test_space_beside_a_very_wide_line(tmp_path, name, gap, faults):
    found = rules(write(tmp_path, pair(rule_check.METALS[name], 12, gap, 12)))
    assert found.count(f"{name} space 0.6 beside wider than 10.0") == faults
    assert len(found) == faults


@pytest.mark.parametrize("gap, run, faults", [(4.5, 60, 1), (5.5, 60, 0), (4.5, 40, 0)])
def test_top_metal2_space(tmp_path, gap, run, faults):
    found = rules(write(tmp_path, pair(rule_check.METALS["TopMetal2"], 6, gap, run, other_width=3)))
    assert len(found) == faults


# inputs that cannot be judged

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rule_check.LayoutError):
        rule_check.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(rule_check.LayoutError):
        rule_check.check(path)
