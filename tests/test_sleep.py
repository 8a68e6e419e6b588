import json
import os
import pathlib
import subprocess
import sys

import pytest

from measure.sleep import logic_current_ua, logic_power_text, read_logic_power, sleep_currents

ROOT = pathlib.Path(__file__).resolve().parents[1]

POWER = """library = sg13g2_stdcell_slow_1p08V_125C
supply_v = 1.08
clock_mhz = 10
en_low_dynamic_uw = 0.0000
en_low_leakage_uw = 0.1080
mode_sleep_dynamic_uw = 1.0800
mode_sleep_leakage_uw = 0.2160
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def report(path, internal, switching, leakage):
    total = {"internal": internal, "switching": switching, "leakage": leakage, "total": internal + switching + leakage}
    return write(path, json.dumps({"Sequential": total, "Total": total}))


def test_logic_current_known_answer(tmp_path):
    power = read_logic_power(write(tmp_path / "power.txt", POWER))
    assert logic_current_ua(power, "mode_sleep", 1.08) == pytest.approx(1.0 + 0.2, rel=1e-6)
    # the dynamic charge scales with VDDD, the leakage does not
    assert logic_current_ua(power, "mode_sleep", 1.32) == pytest.approx(1.32 / 1.08 + 0.2, rel=1e-6)
    assert logic_current_ua(power, "en_low", 1.32) == pytest.approx(0.1, rel=1e-6)


def test_larger_state_in_both_orders(tmp_path):
    power = read_logic_power(write(tmp_path / "power.txt", POWER))
    first = sleep_currents({"en_low": (-0.2e-6, -2.4e-6), "mode_sleep": (-0.3e-6, -0.1e-6)}, power, 1.08)
    assert first["current_en_low_ua"] == pytest.approx(2.6 + 0.1, rel=1e-6)
    assert first["current_mode_sleep_ua"] == pytest.approx(0.4 + 1.2, rel=1e-6)
    assert first["current_ua"] == pytest.approx(2.7, rel=1e-6)
    second = sleep_currents({"en_low": (-0.3e-6, -0.1e-6), "mode_sleep": (-2e-6, -0.5e-6)}, power, 1.08)
    assert second["current_en_low_ua"] == pytest.approx(0.4 + 0.1, rel=1e-6)
    assert second["current_ua"] == pytest.approx(2.5 + 1.2, rel=1e-6)


def test_vdd_with_mode_at_00_not_below_en_low(tmp_path):
    power = read_logic_power(write(tmp_path / "power.txt", POWER))
    currents = sleep_currents({"en_low": (-0.2e-6, -0.01e-6), "mode_sleep": (-0.08e-6, -0.11e-6)}, power, 1.08)
    assert currents["current_mode_sleep_ua"] == pytest.approx(0.2 + 0.11 + 1.2, rel=1e-6)


def test_power_text_from_reports(tmp_path):
    mode_sleep = report(tmp_path / "mode_sleep.json", 1.0e-7, 2.0e-8, 1.3e-7)
    en_low = report(tmp_path / "en_low.json", 0.0, 0.0, 1.28e-7)
    text = logic_power_text(mode_sleep, en_low, 18e-15)
    power = read_logic_power(write(tmp_path / "power.txt", text))
    # 18 fF of CLK net at 1.08 V and 10 MHz adds 0.2100 uW to the clocked state only
    assert power["mode_sleep_dynamic_uw"] == pytest.approx(0.12 + 0.2100, abs=1e-4)
    assert power["mode_sleep_leakage_uw"] == pytest.approx(0.13, abs=1e-4)
    assert power["en_low_dynamic_uw"] == 0
    assert power["en_low_leakage_uw"] == pytest.approx(0.128, abs=1e-4)


def test_garbled_reports_fail(tmp_path):
    good = report(tmp_path / "good.json", 1e-7, 0, 1e-7)
    with pytest.raises(KeyError):
        logic_power_text(write(tmp_path / "bad.json", '{"Sequential": {}}'), good, 18e-15)
    with pytest.raises(ValueError):
        logic_power_text(report(tmp_path / "negative.json", -1e-7, 0, 1e-7), good, 18e-15)
    with pytest.raises(ValueError):
        logic_power_text(good, good, 18e-3)


@pytest.mark.parametrize("change", [
    ("mode_sleep_dynamic_uw = 1.0800", "mode_sleep_dynamic_uw = nan"),
    ("mode_sleep_dynamic_uw = 1.0800", "mode_sleep_dynamic_uw = 1.08 uW"),
    ("mode_sleep_leakage_uw = 0.2160\n", ""),
    ("en_low_leakage_uw = 0.1080", "en_low_leakage_uw = -0.1080"),
    ("library = sg13g2_stdcell_slow_1p08V_125C", "library = sg13g2_stdcell_typ_1p20V_25C"),
    ("clock_mhz = 10", "clock_mhz = 20"),
    ("en_low_dynamic_uw = 0.0000", "en_low_dynamic_uw = 0.0000\nen_low_dynamic_uw = 0.0000"),
    ("supply_v = 1.08", "supply_v 1.08"),
])
def test_garbled_power_file_fails(tmp_path, change):
    with pytest.raises(ValueError):
        read_logic_power(write(tmp_path / "power.txt", POWER.replace(*change)))


def test_missing_power_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_logic_power(tmp_path / "absent.txt")


LOG = """ivdd_en_low = -3.0e-07
ivddd_en_low = -1.0e-07
ivdd_mode_sleep = -2.0e-07
ivddd_mode_sleep = -4.0e-07
vddd_level = 1.08
done_in_sleep = 1.08
""" + "".join(f"bit{k}_calibrated = {level}\nbit{k}_in_sleep = {level}\n" for k, level in enumerate([1.08, 0, 1.08, 1.08, 0]))


def run_post(tmp_path, log, power=POWER):
    run = write(tmp_path / "run" / "run.log", log).parent
    if power is not None:
        write(tmp_path / "flow" / "lna_trim_sleep.txt", power)
    environment = dict(os.environ, SIGNOFF_DIR=str(run), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sleep_post.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_post_prints_both_states(tmp_path):
    result = run_post(tmp_path, LOG)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["current_en_low_ua"]) == pytest.approx(0.4 + 0.1, abs=1e-4)
    assert float(printed["current_mode_sleep_ua"]) == pytest.approx(0.3 + 0.4 + 1.2, abs=1e-4)
    assert float(printed["current_ua"]) == pytest.approx(1.9, abs=1e-4)


@pytest.mark.parametrize("log, power", [
    (LOG.replace("bit2_in_sleep = 1.08", "bit2_in_sleep = 0"), POWER),
    (LOG.replace("done_in_sleep = 1.08", "done_in_sleep = 0.02"), POWER),
    (LOG.replace("ivddd_mode_sleep = -4.0e-07\n", ""), POWER),
    (LOG, None),
    (LOG, POWER.replace("mode_sleep_dynamic_uw = 1.0800", "mode_sleep_dynamic_uw = x")),
])
def test_post_fails(tmp_path, log, power):
    result = run_post(tmp_path, log, power)
    assert result.returncode != 0
    assert "current_ua" not in result.stdout
