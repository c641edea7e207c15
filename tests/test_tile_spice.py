import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import tile  # noqa: E402


def fake_ngspice(logs, decks):
    """tile.ngspice standing in for ngspice: records each deck and answers with the next log."""
    def run(deck, cwd, env=None):
        decks.append((pathlib.Path(cwd) / deck).read_text())
        return logs.pop(0), 0, 0.0, 0.0
    return run


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    return tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 3e8)


def test_quick_search_runs_once_when_it_finds_the_operating_point(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(tile, "ngspice", fake_ngspice(["tend = 1e-9\n"], decks))
    assert bench.spice("deck", "R1 a 0 1") == "tend = 1e-9\n"
    assert len(decks) == 1 and "gminsteps=3" in decks[0]


def test_failed_quick_search_runs_again_with_ngspice_own(bench, monkeypatch):
    decks = []
    failed = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
    monkeypatch.setattr(tile, "ngspice", fake_ngspice([failed, "tend = 1e-9\n"], decks))
    assert bench.spice("deck", "R1 a 0 1") == "tend = 1e-9\n"
    assert "gminsteps=3" in decks[0] and "gminsteps" not in decks[1]
    assert any("quick search" in line for line in bench.log)


def test_a_deck_that_fails_both_searches_runs_again_at_a_higher_shunt(bench, monkeypatch):
    decks = []
    failed = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(tile, "ngspice", fake_ngspice([failed, failed, "tend = 1e-9\n"], decks))
    assert bench.spice("deck", "R1 a 0 1") == "tend = 1e-9\n"
    assert ["rshunt=1e+09" in deck for deck in decks] == [True, True, False]
    assert "rshunt=1e+10" in decks[2] and "gminsteps" not in decks[2]


def test_a_deck_that_fails_every_search_fails(bench, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(tile, "ngspice", fake_ngspice([failed, failed, failed], []))
    with pytest.raises(tile.SimulationFailed):
        bench.spice("deck", "R1 a 0 1")


def test_without_the_quick_search_the_deck_runs_once_as_written(bench, monkeypatch):
    decks = []
    failed = "Error: Transient op failed, timestep too small\n"
    monkeypatch.setattr(tile, "ngspice", fake_ngspice([failed], decks))
    with pytest.raises(tile.SimulationFailed):
        bench.spice("deck", "R1 a 0 1", quick_op=False)
    assert len(decks) == 1 and "gminsteps" not in decks[0]


def test_ngspice_returns_the_output_exit_code_and_own_cpu(tmp_path):
    (tmp_path / "deck.sp").write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output, code, wall, cpu = tile.ngspice("deck.sp", tmp_path)
    assert code == 0 and "v(b) = 5.000000e-01" in output
    assert wall >= 0 and cpu >= 0


def test_ngspice_on_a_missing_deck_does_not_pass(tmp_path):
    output, code, _, _ = tile.ngspice("absent.sp", tmp_path)
    assert code != 0 and "No such file" in output
