import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FOUR_K_T0_100 = 4 * 1.380649e-23 * 290.0 * 100.0

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)
Error = datasheet.DatasheetError

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# values.csv

def test_values_csv_known_rows(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "gain,tt,19.2251,dB,schematic\ngain,ss_hot,16.9643,dB,schematic\n")
    assert datasheet.read_values_csv(path) == [("gain", "tt", 19.2251, "dB", "schematic"),
                                               ("gain", "ss_hot", 16.9643, "dB", "schematic")]


def test_values_csv_missing_file_fails(tmp_path):
    with pytest.raises(Error, match="missing"):
        datasheet.read_values_csv(tmp_path / "values.csv")


def test_values_csv_missing_column_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,unit,netlist\ngain,tt,dB,schematic\n")
    with pytest.raises(Error, match="no column value"):
        datasheet.read_values_csv(path)


@pytest.mark.parametrize("line", ["gain,tt,19.2x,dB,schematic", "gain,tt,,dB,schematic", "gain,tt,nan,dB,schematic",
                                  "gain,tt,19.2", "gain,tt,19.2,dB,schematic,extra", ",tt,19.2,dB,schematic"])
def test_values_csv_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, "values.csv", HEADER + line + "\n")
    with pytest.raises(Error):
        datasheet.read_values_csv(path)


def test_values_csv_repeated_or_empty_fails(tmp_path):
    with pytest.raises(Error, match="repeats"):
        datasheet.read_values_csv(write(tmp_path, "a.csv", HEADER + "gain,tt,1,dB,schematic\ngain,tt,2,dB,schematic\n"))
    with pytest.raises(Error, match="no figure"):
        datasheet.read_values_csv(write(tmp_path, "b.csv", HEADER))


# where, min, typ and max

def test_parse_where():
    assert datasheet.parse_where("tt") == ("tt", None, {})
    assert datasheet.parse_where("tt sample 7") == ("tt", 7, {})
    assert datasheet.parse_where("ss_cold vdd=1.98") == ("ss_cold", None, {"vdd": 1.98})
    for garbled in ("", "nominal", "tt sample", "tt sample x", "tt vdd=high", "tt extra"):
        with pytest.raises(Error):
            datasheet.parse_where(garbled)


def test_summarize_in_both_orders():
    forward = {"tt": 19.0, "ss_hot": 17.0, "ff_cold": 21.0}
    backward = dict(reversed(list(forward.items())))
    assert datasheet.summarize(forward) == (17.0, 19.0, 21.0)
    assert datasheet.summarize(backward) == (17.0, 19.0, 21.0)


def test_summarize_signed_values_and_no_typical():
    assert datasheet.summarize({"ss_cold": -20.0, "ff_cold": -13.0}) == (-20.0, None, -13.0)
    assert datasheet.summarize({"tt": 16.5}) == (None, 16.5, None)
    with pytest.raises(Error):
        datasheet.summarize({})


def test_limit_text():
    assert datasheet.limit_text({"min": 13}) == "at least 13"
    assert datasheet.limit_text({"max": -10}) == "at most -10"
    assert datasheet.limit_text({"min": -10, "stretch": True}) == "at least -10 (stretch)"
    assert datasheet.limit_text({"stretch": True}) == "reported"


SPECS = [{"name": "gain", "figure": "rf.gain_min_db", "min": 13, "unit": "dB", "about": "Gain"},
         {"name": "mismatch", "figure": "trim.current_error_pct", "max": 5, "unit": "%", "samples": 10, "about": "Error"},
         {"name": "p1db", "figure": "model.p1db_dbm", "min": -22, "unit": "dBm", "about": "P1dB"},
         {"name": "slack", "figure": "flow.worst_slack_ns", "min": 0, "unit": "ns", "about": "Slack"}]


def test_table_rows_known_answer():
    rows = [("gain", corner, value, "dB", "schematic") for corner, value in
            zip(datasheet.CORNERS, (19.2, 18.5, 17.0, 19.0, 18.4))]
    rows += [("mismatch", "tt sample 2", 2.5, "%", "schematic"), ("mismatch", "tt sample 1", 0.8, "%", "schematic"),
             ("slack", "tt", 0.167, "ns", "configured")]
    table = {row["name"]: row for row in datasheet.table_rows([(SPECS, rows)], "extracted")}
    gain = table["gain"]
    assert (gain["min"], gain["typ"], gain["max"]) == (17.0, 19.2, 19.2)
    assert gain["conditions"] == "five corners"
    assert gain["source"] == "schematic blocks, extracted core"
    assert (table["mismatch"]["min"], table["mismatch"]["typ"], table["mismatch"]["max"]) == (0.8, None, 2.5)
    assert table["mismatch"]["conditions"] == "tt, 2 mismatch samples"
    assert table["p1db"]["missing"] and table["p1db"]["source"] == "model"
    assert table["slack"]["source"] == "trim logic after the OpenROAD flow"
    assert table["slack"]["conditions"] == "no analog corner"


def test_table_rows_core_alone_and_schematic_core():
    core = [{"name": "core_gain", "figure": "core_gain.gain_db", "min": 13, "unit": "dB"}]
    table = datasheet.table_rows([(core, [("core_gain", "tt", 19.7, "dB", "layout"),
                                          ("core_gain", "ss_hot", 17.6, "dB", "layout")])], "extracted")
    assert table[0]["source"] == "extracted core alone"
    assert table[0]["conditions"] == "tt, ss_hot"
    table = datasheet.table_rows([(SPECS[:1], [("gain", "tt", 19.2, "dB", "schematic")])], "schematic")
    assert table[0]["source"] == "schematic blocks"


def test_table_rows_refuses_unknown_row_unit_or_netlist():
    with pytest.raises(Error, match="no limits file"):
        datasheet.table_rows([(SPECS, [("gian", "tt", 19.2, "dB", "schematic")])], "extracted")
    with pytest.raises(Error, match="is in 'dBm'"):
        datasheet.table_rows([(SPECS, [("gain", "tt", 19.2, "dBm", "schematic")])], "extracted")
    with pytest.raises(Error, match="neither layout nor schematic"):
        datasheet.table_rows([(SPECS, [("gain", "tt", 19.2, "dB", "drawn")])], "extracted")


def test_core_netlist(tmp_path):
    with pytest.raises(Error, match="neither"):
        datasheet.core_netlist(tmp_path)
    write(tmp_path, "lna/netlists/lna_core.spice", "")
    assert datasheet.core_netlist(tmp_path) == "extracted"
    write(tmp_path, "lna/netlists/lna_core.schematic.spice", "")
    with pytest.raises(Error, match="both"):
        datasheet.core_netlist(tmp_path)


def test_mode_currents_and_worst_error(tmp_path):
    logs = {}
    for corner, low in (("tt", 1.46), ("ff_cold", 1.60)):
        logs[corner] = write(tmp_path, f"{corner}.log", f"side_current_low_ma = {low}\nside_current_nominal_ma = 2.5\n"
                                                        "side_current_high_ma = 3.5\n")
    currents = datasheet.mode_currents(logs)
    assert currents["low"] == {"tt": 1.46, "ff_cold": 1.60}
    assert "| 01 | low | 1.5 | 1.46 | 1.46 | 1.6 | 6.67% |" in datasheet.markdown_modes(currents, "test run")
    write(tmp_path, "tt.log", "side_current_low_ma = 1.46\n")
    with pytest.raises(Error, match="side_current_nominal_ma"):
        datasheet.mode_currents(logs)


def test_replace_block():
    text = "head\n<!-- a -->\nold\n<!-- b -->\ntail\n"
    assert datasheet.replace_block(text, ("<!-- a -->", "<!-- b -->"), "new") == "head\n<!-- a -->\nnew\n<!-- b -->\ntail\n"
    for broken in ("head\n<!-- a -->\n", "<!-- b -->\n<!-- a -->\n", "<!-- a -->\n<!-- a -->\n<!-- b -->\n"):
        with pytest.raises(Error):
            datasheet.replace_block(broken, ("<!-- a -->", "<!-- b -->"), "new")


# compression record and model curve

def test_compression_record():
    points = datasheet.read_compression_record(CASES / "compression_record.md")
    assert sorted(points) == ["ff_cold", "ss_cold"]
    levels, gains = points["ss_cold"]
    assert list(levels) == [-40.0, -22.0, -10.0]
    assert list(gains) == [19.5, 19.4, 17.9]
    assert list(points["ff_cold"][1]) == [19.3, 19.1, 16.2]


@pytest.mark.parametrize("text, message", [
    ("compression_point: level_dbm -40 transducer_gain_db 19.5\n", "before any line"),
    ("compression ss_cold: ok\ncompression_point: level_dbm -40 gain 19.5\n", "is not"),
    # a record of the port-referred gain is refused
    ("compression ss_cold: ok\ncompression_point: level_dbm -40 gain_db 19.5\n", "is not"),
    ("compression ss_cold: ok\ncompression_point: level_dbm -40 transducer_gain_db x\n", "not a number"),
    ("compression ss_cold: ok\ncompression_point: level_dbm -40 transducer_gain_db 19.5\n"
     "compression_point: level_dbm -40 transducer_gain_db 19\n", "repeats"),
    ("compression ss_cold: timed out\n", "no compression_point"),
    ("compression ss_cold: ok\ncompression_point: level_dbm -40 transducer_gain_db 19.5\n"
     "compression_point: level_dbm -20 transducer_gain_db 19\ncompression ff_cold: ngspice had not finished\n",
     "no compression point for it"),
])
def test_compression_record_garbled_fails(tmp_path, text, message):
    with pytest.raises(Error, match=message):
        datasheet.read_compression_record(write(tmp_path, "record.md", text))


def test_record_origin(tmp_path):
    assert datasheet.record_origin(CASES / "compression_record.md") == "commit 0000000"
    with pytest.raises(Error, match="does not name"):
        datasheet.record_origin(write(tmp_path, "record.md", "compression ss_cold: ok\n"))


def test_model_compression(tmp_path):
    levels, gains = datasheet.read_model_compression(
        write(tmp_path, "a.txt", "level_dbm transducer_gain_db\n-40 19.6\n-30 19.5\n"))
    assert list(levels) == [-40, -30] and list(gains) == [19.6, 19.5]
    levels, gains = datasheet.read_model_compression(write(
        tmp_path, "model.txt", "# level_dbm transducer_gain_db, model, side p\n-40.0 19.6433\n# clipped above\n-39.0 19.6432\n"))
    assert list(levels) == [-40, -39] and list(gains) == [19.6433, 19.6432]
    head = "# level_dbm transducer_gain_db\n"
    # the port-referred curve of earlier model runs names gain_db and is refused
    for garbled in ("-40 19.6\n-30 19.5\n", "# level_dbm gain_db, model, side p\n-40 19.6\n-30 19.5\n",
                    head + "-40 19.6 1\n-30 19\n", head + "-30 19.6\n-40 19.5\n", "level gain\n-40 19\n-30 19\n",
                    head + "-40 19.6\n", head + "-40 19.6\n-30 x\n", ""):
        with pytest.raises(Error):
            datasheet.read_model_compression(write(tmp_path, "b.txt", garbled))
    with pytest.raises(Error, match="missing"):
        datasheet.read_model_compression(tmp_path / "c.txt")


# model's mode errors

MODEL_LOG = """final_code = 14
# side p: c_be 658.6 fF, gm 88.59 mS
model_p1db_dbm_p = -1.2461
gain_error_db = {gain_error}
p1db_dbm = {p1db}
iip3_dbm = {iip3}
bias_error_low_pct = {low}
bias_error_nominal_pct = {nominal}
bias_error_high_pct = {high}
bias_error_worst_pct = 9.9
# worst mode: low
"""
MODEL = {"tt": dict(gain_error=0.0392, p1db=-1.2461, iip3=4.6921, low=-3.2299, nominal=0.4509, high=1.9608),
         "ss_cold": dict(gain_error=0.073, p1db=-2.9, iip3=3.1, low=-2.368, nominal=0.7343, high=1.8633),
         "ss_hot": dict(gain_error=0.0733, p1db=-3.4, iip3=3.3, low=-4.3308, nominal=-0.0411, high=1.8707),
         "ff_cold": dict(gain_error=0.0004, p1db=0.2, iip3=5.5, low=-3.5304, nominal=-0.4643, high=0.6522),
         "ff_hot": dict(gain_error=0.0038, p1db=0.1, iip3=5.9, low=-4.9363, nominal=-0.6372, high=2.2863)}


def model_logs(folder, corners=datasheet.CORNERS):
    return {corner: write(folder, f"lna/spec/model/{corner}/command.log", MODEL_LOG.format(**MODEL[corner]))
            for corner in corners}


def test_mode_errors_known_answer(tmp_path):
    forward = model_logs(tmp_path)
    backward = dict(reversed(list(forward.items())))
    for logs in (forward, backward):
        errors = datasheet.mode_errors(logs)
        assert errors["low"]["ss_hot"] == -4.3308 and errors["high"]["ff_cold"] == 0.6522
        text = datasheet.markdown_mode_errors(errors, "test run")
        assert "| 01 | low | 1.5 | -4.94 | -3.23 | -2.37 |" in text
        assert "| 10 | nominal | 2.5 | -0.64 | +0.45 | +0.73 |" in text
        assert "| 11 | high | 3.5 | +0.65 | +1.96 | +2.29 |" in text
        assert "sign-off run test run" in text and "model/lna_model.py" in text


def test_mode_errors_missing_or_garbled_log_fails(tmp_path):
    logs = model_logs(tmp_path)
    logs["ss_hot"].unlink()
    with pytest.raises(Error, match="missing"):
        datasheet.mode_errors(logs)
    write(tmp_path, "lna/spec/model/ss_hot/command.log", MODEL_LOG.format(**MODEL["ss_hot"]).replace("high_pct = 1.8707", "high_pct = 1,87"))
    with pytest.raises(Error, match="bias_error_high_pct"):
        datasheet.mode_errors(logs)
    write(tmp_path, "lna/spec/model/ss_hot/command.log", "bias_error_low_pct = -4.3\nbias_error_high_pct = 1.9\n")
    with pytest.raises(Error, match="bias_error_nominal_pct"):
        datasheet.mode_errors(logs)


# records of the transistors and the linearity table

def test_summaries_of_both_records():
    compression = datasheet.read_summaries(CASES / "compression_record_logs.md", "compression", "p1db_dbm")
    assert compression == {"ss_cold": -2.31, "ff_cold": 0.412, "tt": -0.745}
    assert datasheet.read_summaries(CASES / "two_tone_record.md", "two_tone", "iip3_dbm") == {"tt": 2.915}
    assert datasheet.read_summaries(CASES / "compression_record.md", "compression", "p1db_dbm") == {"ss_cold": -12.5, "ff_cold": -14.1}
    assert datasheet.record_title(CASES / "two_tone_record.md") == "Two-tone intercept of the transistors"
    assert datasheet.record_origin(CASES / "two_tone_record.md") == "commit 2222222"

    # the plot's reader finds each corner's points in the corner's own section
    levels, gains = datasheet.read_compression_record(CASES / "compression_record_logs.md")["ff_cold"]
    assert list(levels) == [-30, -10, 0, 2] and gains[-1] == 18.62


def test_summaries_read_only_the_printed_lines(tmp_path):
    text = "# Record\n\n```\ntwo_tone tt: iip3_dbm=2.9\n```\n\n## ss_hot\n\n```\ntwo_tone ss_hot: iip3_dbm=x\n```\n"
    assert datasheet.read_summaries(write(tmp_path, "record.md", text), "two_tone", "iip3_dbm") == {"tt": 2.9}


@pytest.mark.parametrize("line, message", [
    ("compression tt: final_code=14, p1db_dbm -0.745", "name=number"),
    ("compression tt: final_code=14, p1db_dbm=-0.7x", "not a number"),
    ("compression tt: final_code=14, small_signal_db=19.58", "gives no p1db_dbm"),
    ("compression tt: ngspice had not finished after 30 minutes (patience = 3 triples every time-out)", "name=number"),
    ("compression tt:", "name=number"),
    ("compression typical: p1db_dbm=-0.745", "names no corner"),
    ("compression tt: p1db_dbm=-0.745\ncompression tt: p1db_dbm=-0.8", "repeats"),
    ("compression_point: level_dbm -30 gain_db 19.58", "no summary line"),
])
def test_summaries_garbled_record_fails(tmp_path, line, message):
    record = write(tmp_path, "record.md", f"# Compression of the transistors\n\n```\n{line}\nNot a sign-off.\n```\n")
    with pytest.raises(Error, match=message):
        datasheet.read_summaries(record, "compression", "p1db_dbm")


def test_summaries_missing_record_or_block_fails(tmp_path):
    with pytest.raises(Error, match="missing"):
        datasheet.read_summaries(tmp_path / "two_tone.md", "two_tone", "iip3_dbm")
    with pytest.raises(Error, match="no code block"):
        datasheet.read_summaries(write(tmp_path, "record.md", "# Record\n\ntwo_tone tt: iip3_dbm=2.9\n"), "two_tone", "iip3_dbm")
    with pytest.raises(Error, match="title line"):
        datasheet.record_title(write(tmp_path, "untitled.md", "two_tone tt: iip3_dbm=2.9\n"))


def test_linearity_known_answer(tmp_path):
    compression = datasheet.read_summaries(CASES / "compression_record_logs.md", "compression", "p1db_dbm")
    two_tone = datasheet.read_summaries(CASES / "two_tone_record.md", "two_tone", "iip3_dbm")
    rows = datasheet.linearity(model_logs(tmp_path), compression, two_tone)
    assert [row["corner"] for row in rows] == list(datasheet.CORNERS)
    text = datasheet.markdown_linearity(rows, "test run", "Compression (commit 1111111)", "Two-tone (commit 2222222)")
    assert "| tt | -1.246 | -0.745 | -0.50 | 4.692 | 2.915 | +1.78 | 0.0392 |" in text
    assert "| ss_cold | -2.9 | -2.31 | -0.59 | 3.1 |  |  | 0.073 |" in text
    assert "| ff_cold | 0.2 | 0.412 | -0.21 | 5.5 |  |  | 0.0004 |" in text
    assert "| ss_hot | -3.4 |  |  | 3.3 |  |  | 0.0733 |" in text
    assert "sign-off run test run" in text and "Compression (commit 1111111) and Two-tone (commit 2222222)" in text
    assert "quiescent" in text


def test_linearity_missing_or_garbled_log_fails(tmp_path):
    logs = model_logs(tmp_path)
    with pytest.raises(Error, match="no log at ff_hot"):
        datasheet.linearity({corner: logs[corner] for corner in datasheet.CORNERS[:4]}, {}, {})
    write(tmp_path, "lna/spec/model/tt/command.log", MODEL_LOG.format(**MODEL["tt"]).replace("iip3_dbm = 4.6921", "iip3_dbm = nan"))
    with pytest.raises(Error, match="iip3_dbm"):
        datasheet.linearity(logs, {}, {})
    logs["tt"].unlink()
    with pytest.raises(Error, match="missing"):
        datasheet.linearity(logs, {}, {})


# calibration transient and rf sweeps

CALIBRATION_HEADER = " ".join(datasheet.CALIBRATION_COLUMNS) + "\n"


def test_calibration_columns(tmp_path):
    path = write(tmp_path, "calibration.txt", CALIBRATION_HEADER + "0 0 0 0 0 0 0 0.7 0.0025 0.0024\n"
                                                                    "1e-9 1.2 0 1.2 0 0 0 0.7 0.0025 0.0024\n")
    columns = datasheet.read_calibration(path)
    assert list(columns["v(done)"]) == [0, 1.2]
    assert columns["i(l.xdut.xana.len)"][1] == 0.0024


@pytest.mark.parametrize("text", ["", "time v(done)\n0 0\n1 1\n", CALIBRATION_HEADER + "0 0 0 0 0 0 0 0.7 0.0025\n",
                                  CALIBRATION_HEADER + "0 0 0 0 0 0 0 0.7 0.0025 x\n1 0 0 0 0 0 0 0.7 0.0025 0\n",
                                  CALIBRATION_HEADER + "1 0 0 0 0 0 0 0.7 0.0025 0\n0 0 0 0 0 0 0 0.7 0.0025 0\n"])
def test_calibration_garbled_fails(tmp_path, text):
    with pytest.raises(Error):
        datasheet.read_calibration(write(tmp_path, "calibration.txt", text))


def test_sweep_must_span_the_plot(tmp_path):
    wide = "".join(f"{frequency:.10e} 19 {frequency:.10e} -15\n" for frequency in np.linspace(4.0e9, 6.5e9, 6))
    frequency, (gain, s11) = datasheet.read_sweep(write(tmp_path, "ac.txt", wide), 4.0e9, 6.5e9, 2)
    assert frequency[0] == 4.0e9 and gain[0] == 19 and s11[0] == -15
    narrow = "".join(f"{frequency:.10e} 19 {frequency:.10e} -15\n" for frequency in np.linspace(5.0e9, 5.4e9, 5))
    with pytest.raises(Error, match="covers 5 to 5.4 GHz"):
        datasheet.read_sweep(write(tmp_path, "narrow.txt", narrow), 4.0e9, 6.5e9, 2)
    with pytest.raises(Error, match="not 1"):
        datasheet.read_sweep(write(tmp_path, "ac2.txt", wide), 4.0e9, 6.5e9, 1)


# noise figure in three views of the core

def test_noise_views_known_answer():
    views = datasheet.read_noise_views(CASES / "noise_views_record.md")
    assert views["schematic"] == ("run schematic on commit 3333333",
                                  {"tt": 1.8501, "ss_cold": 1.6, "ss_hot": 2.7301, "ff_cold": 1.2, "ff_hot": 1.9})
    assert views["wired"][1] == {"tt": 2.07, "ss_cold": 1.82, "ss_hot": 2.97, "ff_cold": 1.34}


def test_noise_table_names_each_run_and_a_missing_corner():
    views = datasheet.read_noise_views(CASES / "noise_views_record.md")
    table = datasheet.markdown_noise(views, "Noise figure in three views of the core", "commit 3333333")
    assert "| Corner | Schematic core (dB), run schematic on commit 3333333 | " in table
    assert "| tt | 1.85 | 1.99 | 2.07 | +0.22 |" in table
    assert "| ff_hot | 1.90 | 2.05 | failed in its run |  |" in table


def without_figures(text, view):
    head, rest = text.split(f"view {view} on")
    section, tail = rest.split("\nview ", 1)
    return f"{head}view {view} on{section.replace('nf_db', 'gain_db')}\nview {tail}"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("view quiet on", "view other on"), "unknown or repeated view"),
    (lambda text: text.replace("view wired on", "view quiet on"), "unknown or repeated view"),
    (lambda text: text.replace("noise_views ss_cold: final_code=20, nf_db=1.75", "noise_views tt: nf_db=1.75"), "repeats the corner tt"),
    (lambda text: text.replace("noise_views ff_hot: final_code=5, nf_db=1.9", "noise_views nominal: nf_db=1.9"), "names no corner"),
    (lambda text: text.replace("nf_db=2.07", "nf_db=high"), "not a number"),
    (lambda text: text.replace("final_code=3, nf_db=1.3", "final code 3"), "not a list of name=number"),
    (lambda text: text.replace("```\nview schematic", "```\nnoise_views tt: nf_db=1.8\nview schematic"), "before any line naming its view"),
    (lambda text: text.split("view wired")[0] + "```\n", "no run of the view wired"),
    (lambda text: without_figures(text, "quiet"), "no noise figure of the view quiet"),
    (lambda text: text.replace("```", "~~~"), "no code block"),
])
def test_noise_views_garbled_record_fails(tmp_path, change, message):
    path = write(tmp_path, "noise_views.md", change((CASES / "noise_views_record.md").read_text()))
    with pytest.raises(Error, match=message):
        datasheet.read_noise_views(path)


def test_generator_fills_the_noise_block_without_a_run(tmp_path):
    doc = write(tmp_path, "datasheet.md", "# sheet\n" + "\n".join(datasheet.NOISE_MARKERS) + "\nend\n")
    datasheet.main(["--run", str(tmp_path / "no_run"), "--run-name", "", "--only", "noise",
                    "--noise-record", str(CASES / "noise_views_record.md"), "--doc", str(doc)])
    text = doc.read_text()
    assert "from the record Noise figure in three views of the core (make noise-views, commit 3333333)" in text
    assert "| ss_hot | 2.73 | 2.90 | 2.97 | +0.24 |" in text and text.endswith("end\n")


def test_generator_noise_block_needs_its_markers(tmp_path):
    doc = write(tmp_path, "datasheet.md", "# sheet\n")
    with pytest.raises(Error, match="noise: generated"):
        datasheet.main(["--run-name", "", "--only", "noise", "--noise-record", str(CASES / "noise_views_record.md"),
                        "--doc", str(doc)])
    assert doc.read_text() == "# sheet\n"


# the whole generator on a small synthetic run

def synthetic_run(folder):
    write(folder, "lna/netlists/lna_core.spice", "")
    for corner in datasheet.CORNERS:
        spec = folder / "lna" / "spec"
        sweep = np.linspace(4.0e9, 6.5e9, 26)
        write(spec, f"rf/{corner}/ac.txt", "".join(f"{f:.10e} 19 {f:.10e} -15\n" for f in sweep))
        write(spec, f"rf/{corner}/noise.txt", "".join(f"{f:.10e} {math.sqrt(FOUR_K_T0_100):.10e}\n" for f in sweep))
    write(folder, "lna/spec/trim/tt/calibration.txt", CALIBRATION_HEADER + "0 0 0 0 0 0 0 0.7 0.0025 0.0024\n"
                                                                          "1e-6 1.2 0 1.2 1.2 1.2 0 0.7 0.0025 0.0025\n")
    for corner in ("ss_cold", "ff_cold"):
        write(folder, f"lna/spec/model/{corner}/compression.txt", "level_dbm transducer_gain_db\n-40 19.5\n-20 19.3\n0 15\n")


def test_generator_writes_every_plot(tmp_path):
    synthetic_run(tmp_path)
    plots = tmp_path / "plots"
    datasheet.main(["--run", str(tmp_path), "--run-name", "test run", "--only", "gain_s11,noise_figure,calibration,compression",
                    "--record", str(CASES / "compression_record.md"), "--plots", str(plots), "--doc", str(tmp_path / "none.md")])
    for name in datasheet.PLOTS:
        size = (plots / f"{name}.png").stat().st_size
        assert 0 < size < 120_000


@pytest.mark.parametrize("missing, only", [("lna/spec/rf/ss_hot/noise.txt", "noise_figure"),
                                           ("lna/spec/model/ff_cold/compression.txt", "compression"),
                                           ("lna/spec/trim/tt/calibration.txt", "calibration")])
def test_generator_names_a_missing_input(tmp_path, missing, only):
    synthetic_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(Error, match=missing.split("/")[-1]):
        datasheet.main(["--run", str(tmp_path), "--run-name", "test run", "--only", only,
                        "--record", str(CASES / "compression_record.md"), "--plots", str(tmp_path / "plots"),
                        "--doc", str(tmp_path / "none.md")])
    assert not (tmp_path / "plots" / f"{only}.png").exists()


def test_generator_needs_a_run_name(tmp_path):
    with pytest.raises(Error, match="RUN_NAME"):
        datasheet.main(["--run", str(tmp_path), "--run-name", " "])


def test_generator_fills_the_document(tmp_path):
    synthetic_run(tmp_path)
    doc = write(tmp_path, "datasheet.md", "# sheet\n" + "\n".join(datasheet.FIGURES_MARKERS) + "\nend\n")
    datasheet.main(["--run", str(tmp_path), "--run-name", "test run", "--only", ",".join(datasheet.PLOTS),
                    "--record", str(CASES / "compression_record.md"), "--plots", str(tmp_path / "plots"), "--doc", str(doc)])
    text = doc.read_text()
    assert "from the sign-off run test run (schematic blocks with the extracted core)" in text
    assert "made on commit 0000000" in text
    assert text.count("](datasheet/") == len(datasheet.PLOTS) and text.endswith("end\n")


def table_run(folder):
    write(folder, "lna/netlists/lna_core.spice", "")
    spec = folder / "lna" / "spec"
    write(spec, "values.csv", HEADER + "gain,tt,19.2,dB,schematic\ngain,ss_hot,17.0,dB,schematic\n")
    write(folder, "lna_core/spec/values.csv", HEADER + "core_gain,tt,19.7,dB,layout\n")
    for corner in datasheet.CORNERS:
        write(spec, f"modes/{corner}/command.log", "side_current_low_ma = 1.46\nside_current_nominal_ma = 2.51\n"
                                                  "side_current_high_ma = 3.55\n")
    model_logs(folder)
    markers = [datasheet.TABLE_MARKERS, datasheet.MODES_MARKERS, datasheet.MODE_ERRORS_MARKERS, datasheet.LINEARITY_MARKERS]
    return write(folder, "datasheet.md", "# sheet\n" + "".join(f"{start}\nstale block\n{end}\n" for start, end in markers))


def table_arguments(folder, two_tone=CASES / "two_tone_record.md"):
    return ["--run", str(folder), "--run-name", "test run", "--only", "table", "--doc", str(folder / "datasheet.md"),
            "--record", str(CASES / "compression_record_logs.md"), "--two-tone-record", str(two_tone)]


def test_generator_fills_both_model_blocks(tmp_path):
    doc = table_run(tmp_path)
    datasheet.main(table_arguments(tmp_path))
    text = doc.read_text()
    assert "stale block" not in text
    assert "| 01 | low | 1.5 | -4.94 | -3.23 | -2.37 |" in text
    assert "| tt | -1.246 | -0.745 | -0.50 | 4.692 | 2.915 | +1.78 | 0.0392 |" in text
    assert ("the records Compression of the transistors (commit 1111111) and "
            "Two-tone intercept of the transistors (commit 2222222)") in text


@pytest.mark.parametrize("missing", ["lna/spec/model/ss_hot/command.log", "two_tone.md"])
def test_generator_table_names_a_missing_input(tmp_path, missing):
    doc = table_run(tmp_path)
    before = doc.read_text()
    if missing != "two_tone.md":
        (tmp_path / missing).unlink()
    with pytest.raises(Error, match=missing.split("/")[-1]):
        datasheet.main(table_arguments(tmp_path, tmp_path / "two_tone.md"))
    assert doc.read_text() == before


def test_the_projects_own_rows_join_the_locked_ones():
    names = [spec["name"] for spec in datasheet.lna_specs()]
    assert "p1db" in names and "model_input_match" in names
    assert names.index("model_input_match") > names.index("p1db")
