import re
import subprocess

import pytest

from benches import lnasim


def test_thermal_nodes_are_left_free():
    terms = ["v(xdut.vbias)=0.794", "v(xdut.xcore.x26.t)=1.9", "v(xdut.xcore.x26.s1)=1e-09", "v(xdut.xcore.x0.dt)=0",
             "v(outp)=1.79", "v(xdut.xbias.t1)=0.5"]
    assert lnasim.without_thermal_nodes(terms) == ["v(xdut.vbias)=0.794", "v(xdut.xcore.x26.s1)=1e-09", "v(outp)=1.79",
                                                   "v(xdut.xbias.t1)=0.5"]


def starts_tried(monkeypatch, guess, ramped, converges):
    """The decks that operating_point_run simulates, with a stand-in simulator that converges on the named decks."""
    runs = []

    def simulate(name, deck, transient_op=False, max_points=0):
        runs.append((name, deck, transient_op))
        if name not in converges:
            raise SystemExit("no operating point")
        return "log"

    monkeypatch.setattr(lnasim, "simulate", simulate)
    try:
        lnasim.operating_point_run("deck", lambda start: ".control\nop\n" + " ".join(start), guess, ramped=ramped)
    except SystemExit:
        pass
    return runs


@pytest.fixture(autouse=True)
def fresh_starts(monkeypatch):
    monkeypatch.setattr(lnasim, "FIRST_START_FAILED", [])


def test_starts_in_order_and_the_first_never_takes_a_transient_point(monkeypatch):
    guess = ["v(a)=1", "v(x1.t)=2"]
    runs = starts_tried(monkeypatch, guess, ramped=True, converges=set())
    assert [name for name, _, _ in runs] == ["deck", "deck_settled", "deck_stepped", "deck_settled_stepped", "deck_plain"]
    assert [transient for _, _, transient in runs] == [False, False, False, True, True]
    assert "v(x1.t)=2" not in runs[0][1] and "v(x1.t)=2" in runs[1][1]
    assert "v(x1.t)=2" not in runs[2][1] and "v(x1.t)=2" in runs[3][1]


def test_gmin_stepping_comes_after_the_starts_without_it(monkeypatch):
    runs = starts_tried(monkeypatch, ["v(a)=1", "v(x1.t)=2"], ramped=True, converges=set())
    fallbacks = [deck.split("\n")[1] for _, deck, _ in runs]
    assert fallbacks == ["optran 1 0 0 0 2u 0", "optran 1 0 1 0 2u 0", "optran 1 1 1 0 2u 0", "optran 1 1 1 1n 2u 1u",
                         "optran 1 1 1 1n 2u 1u"]
    runs = starts_tried(monkeypatch, ["v(a)=1"], ramped=False, converges=set())
    assert all(deck.split("\n")[1].endswith(" 0 2u 0") for _, deck, _ in runs)


def test_a_start_that_converges_ends_the_search(monkeypatch):
    runs = starts_tried(monkeypatch, ["v(a)=1", "v(x1.t)=2"], ramped=False, converges={"deck_settled"})
    assert [name for name, _, _ in runs] == ["deck", "deck_settled"]


def test_the_same_start_is_not_run_twice(monkeypatch):
    runs = starts_tried(monkeypatch, ["v(a)=1"], ramped=False, converges=set())
    assert [name for name, _, _ in runs] == ["deck", "deck_settled", "deck_stepped", "deck_plain"]


def test_no_start_converging_fails(monkeypatch):
    monkeypatch.setattr(lnasim, "simulate", lambda *arguments, **keywords: (_ for _ in ()).throw(SystemExit("none")))
    with pytest.raises(SystemExit, match="no operating point from any start"):
        lnasim.operating_point_run("deck", lambda start: ".control\nop\n", ["v(a)=1"])


def test_a_failed_first_start_is_skipped_afterwards(monkeypatch):
    first = starts_tried(monkeypatch, ["v(a)=1", "v(x1.t)=2"], ramped=False, converges={"deck_settled"})
    second = starts_tried(monkeypatch, ["v(a)=1", "v(x1.t)=2"], ramped=False, converges={"deck_settled"})
    assert [name for name, _, _ in first] == ["deck", "deck_settled"]
    assert [name for name, _, _ in second] == ["deck_settled"]


def test_side_vce_reads_the_wired_collector_in_the_extracted_core(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core\nX1 midp_middle_p_w bp_base_p_w EMP GND npn13g2 nx=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    found = lnasim.side_vce()
    assert found["p"] == "v(xdut.xcore.midp_middle_p_w) - v(xdut.emp)"
    assert found["n"] == "v(xdut.xcore.midn_middle_n_w) - v(xdut.emn)"


def test_side_vce_reads_the_middle_net_in_the_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core\nxq1 midp bp emp gnd npn13G2 Nx=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert lnasim.side_vce()["n"] == "v(xdut.xcore.midn) - v(xdut.emn)"


def test_side_vce_without_a_netlist_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        lnasim.side_vce()


def test_a_failed_analysis_ends_the_run():
    deck = lnasim.stop_on_failure("* d\nv1 a 0 1\n.control\nop\nlet x = v(a)\nnoise v(a) v1 lin 2 1 2\nsetplot noise1\n.endc\n")
    control = deck.split(".control\n")[1].split("\n")
    assert control[:5] == ["op", "if $sim_status ne 0", "quit 1", "end", "let x = v(a)"]
    assert control[5:9] == ["noise v(a) v1 lin 2 1 2", "if $sim_status ne 0", "quit 1", "end"]
    assert "optran" not in deck


def test_ngspice_quits_on_a_failed_operating_point(tmp_path):
    # a current source into a capacitor has no operating point
    deck = tmp_path / "failing.sp"
    deck.write_text(lnasim.stop_on_failure("* failing\ni1 0 b 1m\nc1 b 0 1p\n.control\noptran 1 1 1 0 2u 0\nop\n"
                                           "echo reached\n.endc\n.end\n"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "reached" not in done.stdout


def solver_runs(monkeypatch, body, failing):
    """The decks that simulate hands to ngspice, with a stand-in that fails the named decks."""
    runs = []

    def run_deck(name, deck, transient_op, max_points):
        runs.append((name, deck))
        if name in failing:
            raise SystemExit(f"ngspice run {name} failed")
        return "log"

    monkeypatch.setattr(lnasim, "run_deck", run_deck)
    try:
        lnasim.simulate("deck", body)
    except SystemExit:
        pass
    return runs


def test_a_transient_runs_under_klu_alone_when_it_converges(monkeypatch):
    runs = solver_runs(monkeypatch, ".control\ntran 1n 1u\n.endc", failing=set())
    assert [name for name, _ in runs] == ["deck"]
    assert runs[0][1].startswith(".options klu\n")


def test_a_transient_that_fails_under_klu_runs_again_under_sparse(monkeypatch):
    runs = solver_runs(monkeypatch, ".tran 0.5n 1u", failing={"deck"})
    assert [name for name, _ in runs] == ["deck", "deck_sparse"]
    assert runs[1][1].startswith(f".options pivrel={lnasim.SPARSE_PIVREL}\n") and "klu" not in runs[1][1]


def test_a_failure_under_both_solvers_stops_the_bench(monkeypatch):
    with pytest.raises(SystemExit, match="deck_sparse"):
        monkeypatch.setattr(lnasim, "run_deck", lambda name, *rest: (_ for _ in ()).throw(SystemExit(f"{name} failed")))
        lnasim.simulate("deck", ".control\ntran 1n 1u\n.endc")


def test_small_signal_decks_stay_on_sparse(monkeypatch):
    for body in [".control\nop\nnoise v(a) v1 lin 2 1 2\n.endc", ".control\ntran 1n 1u\nac lin 2 1 2\n.endc",
                 ".control\nop\n.endc"]:
        runs = solver_runs(monkeypatch, body, failing=set())
        assert runs[-1][1] == body


def test_the_calibrated_state_maps_onto_the_analog_fixture(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "calibration.ic").write_text(
        "* Intermediate Transient Solution\n.ic v(xdut.xana.xcore.bp)=0.8\n.ic v(xdut.xana.xccp.1)=0\n"
        ".ic v(xdut.t4)=1.08\n.ic v(vdd)=1.8\n.ic v(xdut.xana.xcomparator.stage)=0.1\n")
    assert lnasim.calibrated_state() == ["v(xdut.xcore.bp)=0.8", "v(xdut.xcomparator.stage)=0.1"]


def test_no_calibrated_state_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no calibrated state"):
        lnasim.calibrated_state()
    (tmp_path / "calibration.ic").write_text(".ic v(vdd)=1.8\n")
    with pytest.raises(SystemExit, match="no node of lna_analog"):
        lnasim.calibrated_state()


def test_crst_is_high_in_the_active_modes_only():
    assert "vlogic_crst logic_crst_src 0 {vddd}" in lnasim.logic_levels(13, sel=(0, 1)).split("\n")
    assert "vlogic_crst logic_crst_src 0 0" in lnasim.logic_levels(0, sel=(0, 0), half=0).split("\n")
    woken = lnasim.logic_levels(13, sel=(1, 0), wake=True).split("\n")
    assert "vlogic_crst logic_crst_src 0 pulse(0 {vddd} 10n 1n 1n 1 2)" in woken
    assert "vlogic_sel0 logic_sel0_src 0 0" in woken


def test_an_include_by_relative_name_is_made_absolute_from_the_files_folder(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "top.sp").write_text("* top\n.include part.sp\n.include \"sub/other.sp\"\n"
                                                 ".include $ROOT/benches/x.sp\n.include /abs/y.sp\n")
    monkeypatch.setattr(lnasim, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert lnasim.project_text("netlist/top.sp").splitlines() == [
        "* top", f".include {tmp_path}/netlist/part.sp", f".include {tmp_path}/netlist/sub/other.sp",
        f".include {tmp_path}/benches/x.sp", ".include /abs/y.sp"]


def test_the_trim_logic_is_linked_into_the_run_folder_under_the_netlists_name(tmp_path, monkeypatch):
    monkeypatch.setattr(lnasim, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "lna.sp").write_text(f'.model m d_cosim simulation="ivlng" sim_args=["{lnasim.TRIM_LOGIC}"]\n')
    text = lnasim.project_text("netlist/lna.sp")
    assert text == (tmp_path / "netlist" / "lna.sp").read_text()
    assert (tmp_path / "run" / lnasim.TRIM_LOGIC).readlink() == tmp_path / "build" / "rtl" / "lna_trim"


def test_the_shipped_netlists_read_no_environment_variable_and_name_the_linked_logic():
    # a $ followed by a space opens a comment; one followed by a name is a variable
    netlists = sorted((lnasim.ROOT / "netlist").glob("*.sp"))
    assert netlists and not [path.name for path in netlists if re.search(r"\$\{?[A-Za-z_]", path.read_text())]
    assert f'sim_args=["{lnasim.TRIM_LOGIC}"]' in (lnasim.ROOT / "netlist" / "lna.sp").read_text()


def test_a_run_whose_trim_logic_is_missing_fails(tmp_path, monkeypatch):
    # vvp only warns that it cannot open the compiled logic, and ngspice goes on without it
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    body = ("va a 0 0\naa [a a a a a] [ad bd cd dd ed] bridge\n.model bridge adc_bridge in_low=0.5 in_high=0.5\n"
            "at [ad bd cd dd ed] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] logic\n"
            f'.model logic d_cosim simulation="ivlng" sim_args=["{lnasim.TRIM_LOGIC}"]\n.control\ntran 1n 5n\n.endc')
    with pytest.raises(SystemExit, match="(?i)unable to open input file|mismatched xspice"):
        lnasim.run_deck("missing_logic", body, False, 1000)
