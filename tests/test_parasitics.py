import pathlib

import pytest

from sweeps import parasitics

CASES = pathlib.Path(__file__).parent / "cases"
CORE = (CASES / "parasitic_core.spice").read_text()


def names(variant):
    return sorted(entry[1] for entry in parasitics.taken_out(CORE, variant))


@pytest.mark.parametrize("variant, expected", [
    ("none", []),
    ("base_ground", ["Cw0", "Cw1"]),
    ("base_cross_middle", ["Cw2", "Cw3"]),
    ("base_emitter", ["Cw4", "Cw5"]),
    ("base_replica", ["Cw7", "Cw8"]),
    ("emitter_ground", ["Cw10", "Cw9"]),
    ("middle_ground", ["Cw11", "Cw12"]),
])
def test_each_group_takes_out_its_pairs_on_both_sides(variant, expected):
    assert names(variant) == expected


def test_all_takes_every_capacitor_on_a_core_net_and_leaves_the_rest():
    chosen = names("all")
    assert "Cw14" not in chosen
    assert len(chosen) == 15


def test_wired_far_ends_belong_to_their_nets():
    assert parasitics.kind("midn_middle_n_w") == ("middle", "n")
    assert parasitics.kind("bp_base_p_w") == ("base", "p")
    assert parasitics.kind("REPC") == ("replica", None)
    assert parasitics.kind("outp_output_p_w") == ("other", None)


def test_variant_drops_only_its_lines_and_says_so():
    text, chosen = parasitics.variant_text(CORE, "base_ground", "core.spice")
    assert text.startswith("* core.spice less 2 capacitors (164.0 fF) of base lines to ground")
    assert "Cw0 " not in text and "Cw1 " not in text
    assert "Cload OUTP 0 1e-12" in text
    assert len(text.split("\n")) == len(CORE.split("\n")) - 1


def test_core_capacitance_counts_each_kind():
    found = parasitics.core_capacitance(CASES / "parasitic_core.spice")
    assert found["base"] == pytest.approx(80 + 84 + 57 + 61 + 43 + 47 + 1.6 + 24 + 13 + 13)
    assert found["middle"] == pytest.approx(57 + 61 + 54 + 5 + 13)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw1 GND BN 84e-15\n", ""), "base lines to ground on the n side"),
    (lambda text: text.replace(".subckt lna_core", ".subckt other"), "0 subckt lna_core"),
    (lambda text: text.replace(".ends lna_core", ""), "no .ends"),
    (lambda text: text.replace("Cw0 BP GND 80e-15", "Cw0 BP GND 80f"), "no plain number"),
    (lambda text: text.replace("Cw0 BP GND 80e-15", "Cw0 BP GND\n+ 80e-15"), "continued cards"),
])
def test_a_netlist_that_cannot_be_read_fails(change, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.taken_out(change(CORE), "base_ground")


def test_record_marks_a_failed_run(tmp_path):
    runs = tmp_path / "runs"
    for variant in parasitics.VARIANTS:
        for corner in parasitics.FIVE_CORNERS:
            folder = runs / variant / "spec" / "parasitics" / corner
            folder.mkdir(parents=True)
            if variant == "all" and corner == "ss_hot":
                (folder / "command.log").write_text("ngspice run sp failed\n")
                continue
            nf = 2.0 if variant == "none" else 1.9
            (folder / "command.log").write_text(f"nf_db = {nf}\ns11_max_db = -14.0\nk_min = 3.5\ninput_re_min_ohm = 12.5\n")
    printed = tmp_path / "printed.txt"
    printed.write_text("variant none: 0 capacitors, 0.0 fF\nvariant none on commit 1234567: signoff sim\n"
                       "variant all on commit 89abcde: signoff sim\n"
                       "parasitics ss_hot: all.spice is not an extraction of this cell\n")
    output = tmp_path / "parasitics.md"
    parasitics.record(runs, printed, output)
    text = output.read_text()
    assert "from the runs on commits 1234567, 89abcde" in text
    assert "| base_ground | base lines to ground | tt | 1.900 | -0.100 | -14.00 | 3.500 | 12.50 |" in text
    assert "| all | every capacitor on the base, emitter and middle nodes | ss_hot | failed |  | failed | failed | failed |" in text
    assert ("all at ss_hot: no line 'nf_db = number' in the log; signoff sim printed: all.spice is not an "
            "extraction of this cell") in text
    assert "| ff_cold | 3.500 | 12.50 | 1.900 |" in text


def test_record_of_no_figures_fails(tmp_path):
    printed = tmp_path / "printed.txt"
    printed.write_text("signoff sim ended with a failure\n")
    with pytest.raises(SystemExit):
        parasitics.record(tmp_path, printed, tmp_path / "parasitics.md")
    assert "| none | nothing taken out | tt | failed |" in (tmp_path / "parasitics.md").read_text()
