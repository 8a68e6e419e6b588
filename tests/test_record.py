import subprocess
import sys

import pytest

from sweeps import record

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def test_logs_are_taken_in_the_order_of_the_corners(tmp_path):
    for corner, text in (("tt", "p1db_dbm = -1\n"), ("ff_cold", "p1db_dbm = -2\n")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(text)
    assert record.run_logs(tmp_path) == [("ff_cold", "p1db_dbm = -2\n"), ("tt", "p1db_dbm = -1\n")]


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(SystemExit, match="holds no CORNER/command.log"):
        record.run_logs(tmp_path)


def test_record_holds_the_printed_lines_and_each_log(tmp_path):
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    (tmp_path / "runs" / "tt" / "command.log").write_text("compression_point: level_dbm -40 transducer_gain_db 19.6\n")
    output = tmp_path / "record.md"
    done = subprocess.run([sys.executable, "sweeps/record.py", "Title", "target", str(output), "--logs", str(tmp_path / "runs")],
                          input="compression tt: p1db_dbm=-0.7\n", capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "compression tt: p1db_dbm=-0.7" in text
    assert "## tt" in text and "compression_point: level_dbm -40 transducer_gain_db 19.6" in text


def test_nothing_printed_fails(tmp_path):
    done = subprocess.run([sys.executable, "sweeps/record.py", "Title", "target", str(tmp_path / "r.md")],
                          input="", capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "nothing was printed" in done.stderr


def test_record_of_corners_run_one_by_one_keeps_those_that_ran(tmp_path):
    (tmp_path / "tt" / "spec" / "tt").mkdir(parents=True)
    (tmp_path / "tt" / "spec" / "tt" / "command.log").write_text("p1db_dbm = -5.3\n")
    (tmp_path / "ss_hot" / "spec").mkdir(parents=True)
    output = tmp_path / "record.md"
    folders = [str(tmp_path / corner / "spec") for corner in ("tt", "ss_hot", "ff_cold")]
    done = subprocess.run([sys.executable, "sweeps/record.py", "Title", "target", str(output), "--logs", *folders],
                          input="compression tt: p1db_dbm=-5.3\n", capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "## tt" in text and "## ss_hot" not in text and "## ff_cold" not in text
    done = subprocess.run([sys.executable, "sweeps/record.py", "Title", "target", str(output), "--logs", *folders[1:]],
                          input="compression ss_hot: timed out\n", capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "holds a CORNER/command.log" in done.stderr
