# Block characterisation run tests

import pytest

from vesh.characterise import CharacterisationError, figure, records, rewrite_deck, run_deck

CELLS = ("bootstrap_switch", "sampler")


def write_deck(folder, text):
    (folder / "bench").mkdir(exist_ok=True)
    (folder / "netlist").mkdir(exist_ok=True)
    (folder / "netlist" / "top.spice").write_text("* top\n")
    (folder / "bench" / "fixture.inc").write_text("* fixture\n")
    deck = folder / "bench" / "deck.sp"
    deck.write_text(text)
    return deck


# deck rewriting

def test_leaf_includes_give_way_to_signoff_files(tmp_path):
    deck = write_deck(tmp_path, "title\n.include ../netlist/sampler.spice\n.include ../netlist/bootstrap_switch.spice\n"
                                ".include ../netlist/top.spice\n.include fixture.inc\nr1 a 0 1k\n.end\n")
    text, found = rewrite_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", CELLS)
    lines = text.splitlines()
    print(text)
    assert lines[0] == "title"
    assert lines[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert found == ["bootstrap_switch", "sampler"]
    assert "sampler.spice" not in text
    assert f".include {(tmp_path / 'netlist' / 'top.spice').resolve()}" in lines
    assert f".include {(tmp_path / 'bench' / 'fixture.inc').resolve()}" in lines
    assert lines[-2:] == ["r1 a 0 1k", ".end"]


def test_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path, "title\n.include missing.inc\n.end\n")
    with pytest.raises(CharacterisationError, match="missing.inc"):
        rewrite_deck(deck, tmp_path / "h", tmp_path / "n", CELLS)


def test_deck_without_title_fails(tmp_path):
    deck = write_deck(tmp_path, ".include fixture.inc\n.end\n")
    with pytest.raises(CharacterisationError, match="title"):
        rewrite_deck(deck, tmp_path / "h", tmp_path / "n", CELLS)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="not found"):
        rewrite_deck(tmp_path / "none.sp", tmp_path / "h", tmp_path / "n", CELLS)


# echoed records and figures

LOG = "Doing analysis\nhold_level 0 0.42 1e-6 0.4199 0.41993\nhold_level 1 -0.42 -2e-6 -0.4199 -0.41995\nhold_uv = 250.5\n"


def test_records_read_in_order():
    rows = records(LOG, "hold_level", 5, count=2)
    assert rows[1] == [1.0, -0.42, -2e-6, -0.4199, -0.41995]


@pytest.mark.parametrize("log, message", [
    ("hold_level 0 0.42 1e-6 0.4199\n", "expected 5 values"),
    ("hold_level 0 0.42 x 0.4199 0.41993\n", "not numeric"),
    ("hold_level 0 0.42 nan 0.4199 0.41993\n", "not finite"),
    ("other 1\n", "no hold_level lines"),
    ("hold_level 0 0.42 1e-6 0.4199 0.41993\n", "expected 2"),
])
def test_garbled_records_fail(log, message):
    with pytest.raises(CharacterisationError, match=message):
        records(log, "hold_level", 5, count=2)


def test_figure_read_once():
    assert figure(LOG, "hold_uv") == 250.5
    with pytest.raises(CharacterisationError, match="0 values"):
        figure(LOG, "ktc_uv")
    with pytest.raises(CharacterisationError, match="2 values"):
        figure(LOG + "hold_uv = 1\n", "hold_uv")
    with pytest.raises(CharacterisationError, match="not numeric"):
        figure("hold_uv = abc\n", "hold_uv")


# simulator runs

def test_run_returns_the_log(tmp_path):
    log = run_deck("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n",
                   tmp_path, "divider")
    print(log)
    assert figure(log, "vb") == pytest.approx(0.75)


def test_simulator_error_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="broken"):
        run_deck("broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nlet x = v(nosuchnode)\n.endc\n.end\n", tmp_path, "broken")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="not found"):
        run_deck("title\n.end\n", tmp_path, "none")
