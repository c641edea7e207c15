import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import crossings_table  # noqa: E402


def run(folder, name, log, text, commit="abc1234"):
    path = folder / name
    path.mkdir()
    (path / log).write_text(text)
    if commit is not None:
        (path / "commit.txt").write_text(commit + "\n")


def test_figures_keep_bench_lines_and_skip_measure_lines():
    text = "irx = -2.4e-05 from= 3.5e-09 to= 6.8e-09\npower_uw = 16.5\n* note\nspan_ps = -17.1\n"
    assert crossings_table.figures(text) == {"power_uw": 16.5, "span_ps": -17.1}


def test_runs_take_both_crossings_of_deck_and_command_benches_and_nothing_else(tmp_path):
    run(tmp_path, "rx.ss_hot", "run.log", "step_ps = 0.49\n")
    run(tmp_path, "pulsegen.4g8.ff_cold", "run.log", "share = 0.26\n")
    run(tmp_path, "codes.ff_cold", "command.log", "runts = 24\niq_swaps = 0\n", commit="def5678-dirty")
    run(tmp_path, "rx.tt", "run.log", "step_ps = 0.38\n")
    table = crossings_table.runs(tmp_path)
    assert table == {("rx", "ss_hot"): ("abc1234", {"step_ps": 0.49}, "step_ps = 0.49"),
                     ("pulsegen.4g8", "ff_cold"): ("abc1234", {"share": 0.26}, "share = 0.26"),
                     ("codes", "ff_cold"): ("def5678-dirty", {"runts": 24.0, "iq_swaps": 0.0}, "iq_swaps = 0")}
    text = crossings_table.markdown(table)
    assert text.index("| codes | ff_cold | def5678-dirty |") < text.index("| rx | ss_hot | abc1234 |")


def test_a_run_that_printed_nothing_shows_as_stopped(tmp_path):
    run(tmp_path, "xor2.ff_cold", "run.log", "ngspice stopped\n")
    assert "| xor2 | ff_cold | abc1234 | failed: ngspice stopped | no figure: the run stopped |" in \
        crossings_table.markdown(crossings_table.runs(tmp_path))


def test_a_deck_with_all_its_figures_completed(tmp_path):
    run(tmp_path, "xor2.ss_hot", "run.log", "asymmetry_ps = 1.5\nxor_power_uw = 0.4\n")
    assert "| xor2 | ss_hot | abc1234 | completed | asymmetry_ps 1.5, xor_power_uw 0.4 |" in \
        crossings_table.markdown(crossings_table.runs(tmp_path))


def test_a_deck_that_stopped_after_some_figures_fails_with_the_ngspice_line(tmp_path):
    log = "asymmetry_ps = 1.5\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10\nxor_power_uw = 0.4\n"
    run(tmp_path, "xor2.ff_cold", "run.log", log)
    assert crossings_table.runs(tmp_path)[("xor2", "ff_cold")][2] == \
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10"


def test_a_command_bench_that_left_out_a_figure_fails_with_its_last_line(tmp_path):
    run(tmp_path, "ring_bench.ss_hot", "command.log", "fmin_ghz = 1.5\nring: band 24 code 0 stopped | at 2 ps\n")
    text = crossings_table.markdown(crossings_table.runs(tmp_path))
    assert "| failed: ring: band 24 code 0 stopped / at 2 ps | fmin_ghz 1.5, fmax_ghz not printed," in text


def test_a_command_bench_with_every_figure_completed_whatever_its_values(tmp_path):
    run(tmp_path, "codes.ss_hot", "command.log", "runts = 3\niq_swaps = 1\nphase_dev_ps = -70\n")
    assert crossings_table.runs(tmp_path)[("codes", "ss_hot")][2] is None


def test_an_empty_log_fails(tmp_path):
    run(tmp_path, "idac.ff_cold", "run.log", "")
    assert crossings_table.runs(tmp_path)[("idac", "ff_cold")][2] == "the log is empty"


def test_a_run_without_its_commit_fails(tmp_path):
    run(tmp_path, "rx.ss_hot", "run.log", "step_ps = 0.49\n", commit=None)
    with pytest.raises(ValueError, match="commit"):
        crossings_table.runs(tmp_path)


def test_a_missing_folder_fails():
    with pytest.raises(OSError):
        crossings_table.runs(pathlib.Path("/nonexistent/crossings"))
