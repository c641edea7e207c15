import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import results_table  # noqa: E402

LIMITS = {"corner": [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}], "spec": [
    {"name": "phase_error", "figure": "loop.phase_err_ps", "max": 15, "unit": "ps", "at": {"fref": [2e8, 3e8]}},
    {"name": "range_low", "figure": "ring.fmin_ghz", "max": 3.2, "unit": "GHz"},
    {"name": "power", "figure": "loop.power_mw", "max": 8, "corners": ["tt"], "at": {"fref": 3e8}},
    {"name": "jitter", "figure": "model.jitter_ps", "max": 4},
]}


def write(folder, bench, point, text):
    path = folder / bench / point
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_values_land_in_their_row_corner_and_reference(tmp_path):
    write(tmp_path, "loop", "tt_fref_200000000.0", "* note = 3\nphase_err_ps = 12.5\n")
    write(tmp_path, "loop", "tt_fref_300000000.0", "phase_err_ps = 8.25\npower_mw = 0.86\n")
    write(tmp_path, "loop", "ss_cold_fref_300000000.0", "phase_err_ps = 37.5\n")
    write(tmp_path, "ring", "ff_hot", "fmin_ghz = 1.99\n")
    table = {(name, mhz): cells for name, _, _, mhz, cells in results_table.rows(LIMITS, tmp_path)}
    assert table[("phase_error", 200)]["tt"] == 12.5
    assert table[("phase_error", 300)] == {"tt": 8.25, "ss_cold": 37.5, "ff_hot": None}
    assert table[("power", 300)] == {"tt": 0.86}
    assert table[("range_low", None)]["ff_hot"] == 1.99 and table[("range_low", None)]["tt"] is None
    # a bench with no folder has no rows
    assert not any(name == "jitter" for name, _ in table)


def test_markdown_says_what_was_not_printed(tmp_path):
    write(tmp_path, "loop", "tt_fref_300000000.0", "power_mw = 0.86\n")
    text = results_table.markdown(results_table.rows(LIMITS, tmp_path), results_table.corners(LIMITS))
    assert "| power, 300 MHz | ≤ 8 | 0.86 |  |  |" in text
    assert "| phase_error, 300 MHz (ps) | ≤ 15 | not printed | not printed | not printed |" in text


def test_a_figure_printed_twice_fails(tmp_path):
    write(tmp_path, "loop", "tt_fref_300000000.0", "power_mw = 0.86\npower_mw = 0.9\n")
    with pytest.raises(ValueError):
        results_table.rows(LIMITS, tmp_path)


def test_the_generated_line_names_the_commit():
    assert "commit cd5cef6." in results_table.made_from("cd5cef6")
    with pytest.raises(ValueError):
        results_table.made_from(" ")


def test_columns_follow_the_limits_corners(tmp_path):
    write(tmp_path, "ring", "ss_cold", "fmin_ghz = 1.2\n")
    text = results_table.markdown(results_table.rows(LIMITS, tmp_path), results_table.corners(LIMITS))
    assert text.splitlines()[0] == "| row | limit | tt | ss_cold | ff_hot |"
    assert "| range_low (GHz) | ≤ 3.2 | not printed | 1.2 | not printed |" in text
    with pytest.raises(ValueError):
        results_table.corners({"spec": []})


def test_doubled_loads_get_a_column_a_corner(tmp_path):
    write(tmp_path, "loop", "tt_fref_300000000.0", "phase_err_ps = 8.25\n")
    doubled = {("phase_error", 300): {"tt": 21.5, "ss_cold": 19.25, "ff_hot": None}}
    text = results_table.markdown(results_table.rows(LIMITS, tmp_path), results_table.corners(LIMITS),
                                  doubled, ["tt", "ss_cold", "ff_hot"])
    assert text.splitlines()[0] == \
        "| row | limit | tt | ss_cold | ff_hot | tt, 0.3 fF | ss_cold, 0.3 fF | ff_hot, 0.3 fF |"
    assert "| phase_error, 300 MHz (ps) | ≤ 15 | 8.25 | not printed | not printed | 21.5 | 19.25 | not printed |" in text
    # a row that the doubled run does not judge stays blank there
    assert "| phase_error, 200 MHz (ps) | ≤ 15 | not printed | not printed | not printed |  |  |  |" in text


def test_the_generated_line_names_the_doubled_load_run():
    line = results_table.made_from("cd5cef6", "7aef91a")
    assert "commit cd5cef6 and" in line and "doubled-load run on commit 7aef91a." in line
    with pytest.raises(ValueError):
        results_table.made_from("cd5cef6", "")
