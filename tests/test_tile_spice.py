import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import tile  # noqa: E402


def fake_ngspice(logs, decks):
    """subprocess.run standing in for ngspice: records each deck and answers with the next log."""
    def run(command, cwd, **_):
        decks.append((pathlib.Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout=logs.pop(0))
    return run


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    return tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 3e8)


def test_quick_search_runs_once_when_it_finds_the_operating_point(bench, monkeypatch):
    decks = []
    monkeypatch.setattr(tile.subprocess, "run", fake_ngspice(["tend = 1e-9\n"], decks))
    assert bench.spice("deck", "R1 a 0 1") == "tend = 1e-9\n"
    assert len(decks) == 1 and "gminsteps=3" in decks[0]


def test_failed_quick_search_runs_again_with_ngspice_own(bench, monkeypatch):
    decks = []
    failed = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
    monkeypatch.setattr(tile.subprocess, "run", fake_ngspice([failed, "tend = 1e-9\n"], decks))
    assert bench.spice("deck", "R1 a 0 1") == "tend = 1e-9\n"
    assert "gminsteps=3" in decks[0] and "gminsteps" not in decks[1]
    assert any("quick search" in line for line in bench.log)


def test_a_deck_that_fails_both_searches_fails(bench, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(tile.subprocess, "run", fake_ngspice([failed, failed], []))
    with pytest.raises(tile.SimulationFailed):
        bench.spice("deck", "R1 a 0 1")


def test_without_the_quick_search_the_deck_runs_once_as_written(bench, monkeypatch):
    decks = []
    failed = "Error: Transient op failed, timestep too small\n"
    monkeypatch.setattr(tile.subprocess, "run", fake_ngspice([failed], decks))
    with pytest.raises(tile.SimulationFailed):
        bench.spice("deck", "R1 a 0 1", quick_op=False)
    assert len(decks) == 1 and "gminsteps" not in decks[0]
