import pytest

from sweeps import noise_views

PRINTED = """view schematic on commit abc1234: signoff sim sweeps/lna_sweeps.toml noise_views --schematic --corner tt
noise_views tt: nf_db=1.85
view quiet on commit abc1234: signoff sim sweeps/lna_sweeps.toml noise_views -D extracted_netlist=quiet.spice
noise_views tt: nf_db=1.95
view wired on commit abc1234: signoff sim sweeps/lna_sweeps.toml noise_views -D extracted_netlist=wired.spice
noise_views tt: the command of bench noise_views exited with 1: ngspice run ac_noise failed
signoff sim ended with a failure on the wired view; the record keeps its lines
"""


def runs(folder, figures):
    (folder / "printed.txt").write_text(PRINTED)
    for (view, corner), text in figures.items():
        log = folder / view / "spec" / "noise_views" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)


def test_record_has_a_column_for_each_view_and_marks_failures(tmp_path):
    runs(tmp_path, {("schematic", "tt"): "nf_db = 1.8512\n", ("quiet", "tt"): "gain_min_db = 18\nnf_db = 1.9501\n",
                    ("wired", "tt"): "ngspice run ac_noise failed\n"})
    output = tmp_path / "noise_views.md"
    noise_views.record(tmp_path, output)
    text = output.read_text()
    assert "from the runs on commit abc1234" in text
    assert "| tt | 1.851 | 1.950 | failed |" in text
    assert "| ff_hot | failed | failed | failed |" in text
    assert ("- wired at tt: no line 'nf_db = number' in the log; signoff sim printed: the command of bench "
            "noise_views exited with 1: ngspice run ac_noise failed") in text
    assert "view quiet on commit abc1234: signoff sim" in text


def test_record_needs_every_view_named(tmp_path):
    runs(tmp_path, {("schematic", "tt"): "nf_db = 1.85\n"})
    (tmp_path / "printed.txt").write_text(PRINTED.split("view wired")[0])
    with pytest.raises(SystemExit, match="wired"):
        noise_views.record(tmp_path, tmp_path / "noise_views.md")


def test_record_of_no_figures_fails(tmp_path):
    runs(tmp_path, {})
    with pytest.raises(SystemExit, match="no run gave a noise figure"):
        noise_views.record(tmp_path, tmp_path / "noise_views.md")
