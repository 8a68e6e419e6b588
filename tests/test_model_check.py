import pytest

from sweeps import model_check as check

RUNS = """model tt: final_code=14, p1db_dbm=-8.25, iip3_dbm=-2.78, bias_error_low_pct=-3.23, bias_error_nominal_pct=0.45, bias_error_high_pct=1.96
modes tt: final_code=14, side_current_low_ma=1.4595, side_current_nominal_ma=2.5113, side_current_high_ma=3.5700
model ff_cold: final_code=3, p1db_dbm=-9.0, iip3_dbm=-3.5, bias_error_low_pct=1.0, bias_error_nominal_pct=0.2, bias_error_high_pct=-1.0
"""


def test_summaries_and_comparisons():
    model = check.summaries(RUNS, "model")
    assert model["tt"]["p1db_dbm"] == -8.25
    assert set(model) == {"tt", "ff_cold"}
    model["ss_cold"] = dict(model["ff_cold"])
    record = {"tt": {"p1db_dbm": -5.0}, "ss_cold": {"p1db_dbm": -9.5}, "ff_cold": {"p1db_dbm": -8.0}}
    rows = check.comparisons(model, check.summaries(RUNS, "modes"), record, {"tt": {"iip3_dbm": -2.0}})
    by_figure = {row["figure"]: row for row in rows if row["corner"] == "tt"}
    assert by_figure["p1db_dbm"]["difference"] == pytest.approx(-3.25)
    assert by_figure["p1db_dbm"]["verdict"] == "outside the claim"
    assert by_figure["iip3_dbm"]["verdict"] == "within the claim"
    low = by_figure["bias_error_low_pct"]
    assert low["transistors"] == pytest.approx(100 * (1.4595 / 1.5 - 1))
    assert low["difference"] == pytest.approx(-3.23 - 100 * (1.4595 / 1.5 - 1))


def test_a_sign_swap_is_outside_the_claim_in_both_orders():
    assert check.compare("bias_error_pct", 2.0, -2.0, "tt")["verdict"] == "outside the claim"
    assert check.compare("bias_error_pct", -2.0, 2.0, "tt")["verdict"] == "outside the claim"
    assert check.compare("bias_error_pct", -2.0, -2.5, "tt")["verdict"] == "within the claim"


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError):
        check.summaries("model tt: p1db_dbm=nope", "model")
    with pytest.raises(ValueError):
        check.comparisons({}, {}, {}, {})
    with pytest.raises(ValueError):
        check.comparisons({"tt": {"p1db_dbm": -5.0}}, {}, {"tt": {"p1db_dbm": -5.0}}, {"tt": {"iip3_dbm": 3.0}})
    with pytest.raises(ValueError):
        check.comparisons(check.summaries(RUNS, "model"), {}, {}, {}, {"tt": {"side_p_ma": 2.51}})
    with pytest.raises(ValueError):
        check.summaries("trim tt: side_p_ma=2.5x", "trim")


def test_a_corner_that_the_record_must_cover_and_does_not_is_a_miss():
    model = check.summaries(RUNS + "model ss_cold: p1db_dbm=-2.0, iip3_dbm=4.0, bias_error_low_pct=1, "
                            "bias_error_nominal_pct=0, bias_error_high_pct=1\n", "model")
    rows = check.comparisons(model, {}, {"ss_cold": {"p1db_dbm": -2.5}}, {"tt": {"iip3_dbm": 3.7}})
    by_corner = {(row["figure"], row["corner"]): row for row in rows}
    assert by_corner[("p1db_dbm", "ss_cold")]["verdict"] == "within the claim"
    assert by_corner[("p1db_dbm", "ff_cold")]["verdict"] == "no transistor figure in the record"
    assert by_corner[("p1db_dbm", "ff_cold")]["transistors"] is None


def test_a_corner_without_a_model_run_is_a_miss():
    rows = check.comparisons(check.summaries(RUNS, "model"), {}, {"ss_hot": {"p1db_dbm": -9.1}}, {"tt": {"iip3_dbm": 3.0}})
    by_corner = {(row["figure"], row["corner"]): row for row in rows}
    assert by_corner[("p1db_dbm", "ss_hot")]["verdict"] == "no model run at this corner"
    assert by_corner[("p1db_dbm", "ss_hot")]["model"] is None


TRIM = """trim tt: current_error_pct=0.4520, side_p_ma=2.5113, side_n_ma=2.4900, final_code=14
trim ff_cold: current_error_pct=0.6, side_p_ma=2.485, side_n_ma=2.515, final_code=3
"""


def test_trim_error_against_the_trim_bench_with_the_worse_side_in_both_orders():
    trim = check.summaries(TRIM, "trim")
    assert check.side_error_pct(trim["tt"], "tt") == pytest.approx(100 * (2.5113 / 2.5 - 1))
    assert check.side_error_pct({"side_p_ma": 2.4900, "side_n_ma": 2.5113}, "tt") == pytest.approx(100 * (2.5113 / 2.5 - 1))
    assert check.side_error_pct({"side_p_ma": 2.47, "side_n_ma": 2.51}, "tt") == pytest.approx(-1.2)
    assert check.side_error_pct({"side_p_ma": 2.51, "side_n_ma": 2.47}, "tt") == pytest.approx(-1.2)
    rows = check.comparisons(check.summaries(RUNS, "model"), {}, {}, {"tt": {"iip3_dbm": -2.5}}, trim)
    by_corner = {(row["figure"], row["corner"]): row for row in rows}
    # the model's 0.45 % against the transistors' +0.452 % at tt, and 0.2 against -0.6 at ff_cold
    assert by_corner[("trim_error_pct", "tt")]["difference"] == pytest.approx(0.45 - 100 * (2.5113 / 2.5 - 1))
    assert by_corner[("trim_error_pct", "tt")]["verdict"] == "within the claim"
    assert by_corner[("trim_error_pct", "ff_cold")]["transistors"] == pytest.approx(-0.6)
    assert by_corner[("trim_error_pct", "ff_cold")]["verdict"] == "outside the claim"
    assert by_corner[("trim_error_pct", "ss_hot")]["verdict"] == "no model run at this corner"


def test_no_trim_runs_at_all_are_misses_not_a_pass():
    rows = check.comparisons(check.summaries(RUNS, "model"), {}, {}, {"tt": {"iip3_dbm": -2.5}}, {})
    trim_rows = [row for row in rows if row["figure"] == "trim_error_pct"]
    assert len(trim_rows) == 5
    assert {row["verdict"] for row in trim_rows if row["corner"] in ("tt", "ff_cold")} == {"no trim run at this corner"}


def test_no_modes_runs_are_misses():
    rows = check.comparisons(check.summaries(RUNS, "model"), {}, {}, {"tt": {"iip3_dbm": -2.5}})
    verdicts = {row["corner"]: row["verdict"] for row in rows if row["figure"] == "bias_error_pct"}
    assert verdicts["tt"] == "no modes run at this corner"
    assert verdicts["ss_hot"] == "no model run at this corner"


def test_a_cut_summary_keeps_its_figures_and_misses_the_rest():
    found = check.summaries("trim tt: side_p_ma=2.5113, side_n_ma=2.49, current_error_pct=0.4507 and 2 more\n", "trim")
    assert found["tt"] == {"side_p_ma": 2.5113, "side_n_ma": 2.49, "current_error_pct": 0.4507}
    with pytest.raises(ValueError):
        check.figure(found, "trim", "tt", "untrimmed_error_pct")
