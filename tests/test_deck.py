import pytest

from benches import deck, lnasim


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "part.sp").write_text(".subckt part a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setattr(lnasim, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_the_body_inlines_includes_and_drops_title_and_end(project):
    (project / "benches" / "trim.sp").write_text("title\n* note\n.include $ROOT/netlist/part.sp\nx1 a 0 part\n.end\n")
    assert deck.body("trim") == "* note\n.subckt part a b\nr1 a b 1k\n.ends\n\nx1 a 0 part"


def test_root_outside_an_include_stops(project):
    (project / "benches" / "trim.sp").write_text("title\n.param p=1\n* $ROOT/elsewhere\n.end\n")
    with pytest.raises(SystemExit, match=r"\$ROOT outside an include"):
        deck.body("trim")


def test_figures_are_the_printed_scalars():
    lines = ["gain_db = 1.932759e+01", "t_done              =  9.027715e-07", "side_p = 2.5e-03 from= 1.1e-06",
             "final_code = 13", "note: x = 1"]
    assert [match[1] for match in map(deck.FIGURE.fullmatch, lines) if match] == ["gain_db", "final_code"]


def test_a_deck_without_figures_or_post_fails(project, monkeypatch):
    (project / "benches" / "function.sp").write_text("title\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(lnasim, "simulate", lambda name, body: "no figures here\n")
    with pytest.raises(SystemExit, match="printed no figure"):
        deck.main("function")


def test_a_replaced_include_takes_the_given_text(project):
    (project / "benches" / "trim.sp").write_text("title\n.include $ROOT/netlist/part.sp\nx1 a 0 part\n.end\n")
    assert deck.body("trim", {"netlist/part.sp": "* changed part"}) == "* changed part\nx1 a 0 part"
    with pytest.raises(SystemExit, match="no longer includes netlist/other.sp"):
        deck.body("trim", {"netlist/other.sp": "* other"})
