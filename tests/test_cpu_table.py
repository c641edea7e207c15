import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import cpu_table  # noqa: E402


def point(root, bench, name, text):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_each_bench_line_in_seconds():
    assert cpu_table.cpu_seconds("loop", "* run whole: 1 s\n* CPU of every simulation of this point: 1763.8 s\n") == 1763.8
    assert cpu_table.cpu_seconds("codes", "cpu_min = 5.72\n") == pytest.approx(343.2)
    assert cpu_table.cpu_seconds("ring", "* 29 runs, 40.9 ns simulated, 7 time points, 3 Newton iterations, "
                                         "400.7 s of ngspice CPU\n") == 400.7
    assert cpu_table.cpu_seconds("logic", "cpu 87.7 s, wall 88.0 s\n") == 87.7
    assert cpu_table.cpu_seconds("loop", "loop: freq: Error\n") is None


def test_table_names_points_and_stopped_runs(tmp_path):
    point(tmp_path, "loop", "tt_fref_300000000.0", "* CPU of every simulation of this point: 120.0 s\n")
    point(tmp_path, "loop", "ff_hot_fref_200000000.0", "loop: stopped\n")
    text = cpu_table.markdown(cpu_table.table(tmp_path))
    assert "| loop | tt, 300 MHz | 2.0 |" in text
    assert "| loop | ff_hot, 200 MHz | not printed (the run stopped) |" in text


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.table(tmp_path)


def test_the_generated_line_names_the_commit():
    assert "commit cd5cef6." in cpu_table.made_from("cd5cef6")
    with pytest.raises(ValueError):
        cpu_table.made_from("")
