import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import wire_loads_table as table  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "doc/wire_loads_table.py"
PHASE_ERROR = {"name": "phase_error", "max": 15, "unit": "ps", "about": "static phase error",
               "bench": "loop", "name_in_bench": "phase_err_ps", "frefs": [2e8, 3e8], "corners": table.CORNERS}
LOCK = {"name": "lock", "min": 1, "about": "lock", "bench": "loop", "name_in_bench": "locked",
        "frefs": [2e8, 3e8], "corners": table.CORNERS}
TRACK_BW = {"name": "track_bw", "min": 0.5, "max": 2, "unit": "MHz", "about": "bandwidth", "bench": "model",
            "name_in_bench": "bw_mhz", "frefs": [2e8, 3e8], "corners": table.CORNERS}
LOOP_LOG = """* mid-code: band 19 4.8639 GHz
* preset band 19, code 219.98 (LSB 0.0370 % of f_out)
* rx trim, worst seed: 0 24.09 ps, 32 12.04 ps, 64 4.71 ps, 96 -4.83 ps, 127 -15.64 ps
* nominal sampler's null in the tile: -4.79 ps
sampler_offset_ps = 1.878
locked = 1
phase_err_ps = {error}
power_mw = 1.0116
"""
RING_LOG = "* band 19 code 0: 4.3941 GHz\n* band 19 code 511: 5.2890 GHz\nfmin_ghz = 1.9\nfmax_ghz = 8.6\n"


def figure(value):
    return table.Figure(value, f"{value:g}", [])


def signoff_point(spec, bench, point, text):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def bench_run(folder, name, text, load="cw030", log="command.log", commit="abc1234", params=""):
    path = folder / name
    path.mkdir(parents=True)
    (path / log).write_text(text)
    (path / "commit.txt").write_text(commit + "\n")
    (path / "header.spice").write_text(f".param vdd=0.7\n.param cw={table.LOADS[load]}\n{params}")


def places(tmp_path, main_error="12.0", wires_error="16.5"):
    """A main signoff run, a doubled-load signoff run and a bench folder, at tt only, each with a commit."""
    main, wires, bench = tmp_path / "main", tmp_path / "wires", tmp_path / "bench"
    for spec, error in ((main, main_error), (wires, wires_error)):
        signoff_point(spec, "loop", "tt_fref_300000000.0", LOOP_LOG.format(error=error))
        signoff_point(spec, "ring", "tt", RING_LOG)
        (spec / "commit.txt").write_text("8f01e43\n")
    signoff_point(main, "loop", "tt_fref_200000000.0", LOOP_LOG.format(error="21.5"))
    bench.mkdir()
    bench_run(bench, "loop_200.tt.cw030", LOOP_LOG.format(error="18.0"))
    return table.Sources(main, wires, bench)


def test_move_toward_the_limit_has_the_right_sign_and_size_and_says_the_row_now_misses():
    assert table.spec_move(PHASE_ERROR, figure(12.0), figure(16.5)) == "+4.5 ps, toward the limit; now misses"
    assert table.spec_move(PHASE_ERROR, figure(16.5), figure(12.0)) == "-4.5 ps, away from the limit; now meets"


def test_move_of_a_lower_limit_row():
    row = {**LOCK, "min": 0.5, "unit": "MHz"}
    assert table.spec_move(row, figure(0.7), figure(0.6)) == "-0.1 MHz, toward the limit"


def test_worst_is_picked_by_the_limit_whatever_the_order():
    for points in ({2e8: figure(21.5), 3e8: figure(14.9)}, {3e8: figure(14.9), 2e8: figure(21.5)}):
        assert table.worst(PHASE_ERROR, points)[0] == 2e8
    for points in ({2e8: figure(0), 3e8: figure(1)}, {3e8: figure(1), 2e8: figure(0)}):
        assert table.worst(LOCK, points)[0] == 2e8


def test_worst_of_a_window_row_is_the_point_nearest_either_edge():
    for points in ({2e8: figure(0.6), 3e8: figure(1.95)}, {3e8: figure(1.95), 2e8: figure(0.6)}):
        assert table.worst(TRACK_BW, points)[0] == 3e8
    for points in ({2e8: figure(0.04), 3e8: figure(1.2)}, {3e8: figure(1.2), 2e8: figure(0.04)}):
        assert table.worst(TRACK_BW, points)[0] == 2e8


def test_a_row_at_both_references_from_three_places(tmp_path):
    sources = places(tmp_path)
    before, worst_before, _ = table.spec_cell(PHASE_ERROR, sources, "tt", "cw015")
    after, worst_after, runs = table.spec_cell(PHASE_ERROR, sources, "tt", "cw030")
    assert before == "21.5 at 200 MHz (worst; 12.0 at 300 MHz)"
    assert after == "18.0 at 200 MHz (worst; 16.5 at 300 MHz)"
    assert table.spec_move(PHASE_ERROR, worst_before, worst_after) == "-3.5 ps, away from the limit"
    assert table.cited(runs) == "loop_200 abc1234, signoff loop 8f01e43"


def test_a_missing_folder_is_shown_and_gives_no_worst_and_no_move(tmp_path):
    sources = places(tmp_path)
    text, found, _ = table.spec_cell(PHASE_ERROR, sources, "ss_cold", "cw030")
    assert text == ("200 MHz: not run (no folder loop_200.ss_cold.cw030); "
                    "300 MHz: not run (no folder loop/ss_cold_fref_300000000.0)")
    assert found is None
    assert table.spec_move(PHASE_ERROR, figure(12.0), found) == "not known: a figure is missing"
    absent = table.Sources(tmp_path / "none", tmp_path / "none", tmp_path / "none")
    assert table.spec_cell(LOCK, absent, "tt", "cw015")[0].startswith("200 MHz: not run (no folder ")


def test_the_logic_is_not_run_at_the_doubled_load(tmp_path):
    run = places(tmp_path).bench("logic", "tt", "cw030")
    assert run.problem.startswith("not run at 0.3 fF")


def test_a_garbled_figure_line_fails_the_script(tmp_path):
    sources = places(tmp_path, wires_error="14.9x7")
    with pytest.raises(table.Garbled, match="14.9x7 is not a number"):
        table.spec_cell(PHASE_ERROR, sources, "tt", "cw030")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "main"), str(tmp_path / "wires"),
                             str(tmp_path / "bench")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "14.9x7 is not a number" in result.stderr


def test_a_figure_printed_twice_with_two_values_is_garbled(tmp_path):
    run = table.Run("loop", "abc1234", text="locked = 1\nlocked = 0\n", path=tmp_path / "command.log")
    with pytest.raises(table.Garbled, match="printed as 0, 1"):
        table.figure(run, "locked")


def test_a_figure_left_out_or_not_a_number_is_shown_as_such():
    run = table.Run("loop", "abc1234", text="* balance run: 15 of 16\nloop: the window did not lock\n")
    with pytest.raises(table.Missing, match="locked not printed; the log ends 'loop: the window did not lock'"):
        table.figure(run, "locked")
    with pytest.raises(table.Missing, match="phase_err_ps = nan"):
        table.figure(table.Run("loop", "abc1234", text="phase_err_ps = nan\n"), "phase_err_ps")


def test_an_unparsed_note_line_is_shown_as_such():
    run = table.Run("loop", "abc1234", text="* nominal sampler's null in the tile: about -4 ps\n")
    with pytest.raises(table.Missing, match="unparsed line"):
        table.tile_null(run)


def test_a_failed_deck_shows_its_error_line(tmp_path):
    log = "null_ps = 3.38\nError: measure  dec_fall  when(WHEN) : out of interval\ndecision_ps = \n"
    bench_run(tmp_path, "sampler.ss_cold.cw015", log, load="cw015", log="run.log")
    sources = table.Sources(tmp_path / "main", tmp_path / "wires", tmp_path)
    margin = next(row for row in table.block_margins() if row.label.startswith("decision time"))
    text, found, runs = table.block_cell(margin, sources, "ss_cold", "cw015")
    assert text == "failed: Error: measure  dec_fall  when(WHEN) : out of interval"
    assert found is None
    assert table.cited(runs) == "sampler abc1234"


def test_a_deck_figure_in_exponent_form_is_shown_to_five_digits():
    run = table.Run("fwdrv", "abc1234", text="edge_ps = 1.7209000000e+01\n")
    assert table.figure(run, "edge_ps").shown == "17.209"


def test_no_move_where_the_figure_stands_still():
    assert table.spec_move(PHASE_ERROR, figure(12.0), figure(12.0)) == "no move"


def test_a_folder_whose_header_has_the_other_load_is_garbled(tmp_path):
    bench_run(tmp_path, "fwdrv.tt.cw030", "edge_ps = 20\n", load="cw015", log="run.log")
    with pytest.raises(table.Garbled, match="not the folder's cw030"):
        table.Sources(tmp_path, tmp_path, tmp_path).folder("fwdrv", "tt", "cw030", deck=True)


def test_a_folder_without_its_commit_is_garbled(tmp_path):
    bench_run(tmp_path, "fwdrv.tt.cw030", "edge_ps = 20\n", log="run.log")
    (tmp_path / "fwdrv.tt.cw030/commit.txt").unlink()
    with pytest.raises(table.Garbled, match="commit"):
        table.Sources(tmp_path, tmp_path, tmp_path).folder("fwdrv", "tt", "cw030", deck=True)


def test_block_figures_from_notes_have_known_answers(tmp_path):
    sources = places(tmp_path)
    loop = sources.bench("loop", "tt", "cw015", 3e8)
    assert table.rx_reach(loop).value == pytest.approx(min(24.09 - 4.71, 4.71 + 15.64))
    span = table.dac_span(loop, sources.bench("ring", "tt", "cw015"), 4.8e9)
    assert span.value == pytest.approx(100 * (5.2890 - 4.3941) / 4.8)
    assert table.preset_lsb(loop).value == pytest.approx(0.0370)


def test_a_block_move_says_worse_by_the_margins_side():
    edge = next(row for row in table.block_margins() if row.label == "far-end edge")
    assert table.block_move(edge, figure(20.0), figure(23.5)) == "+3.5 ps, worse"
    width = next(row for row in table.block_margins() if row.label == "width/T_out at 4.8 GHz")
    assert table.block_move(width, figure(0.23), figure(0.24)) == "+0.01, better"


def test_the_page_from_a_small_fixture(tmp_path):
    places(tmp_path)
    bench_run(tmp_path / "bench", "pulsegen_4g8.tt.cw030", "width_ratio = 0.26\n", log="run.log",
              params=".param band=18\n.param code=300\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "main"), str(tmp_path / "wires"),
                             str(tmp_path / "bench")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| tt | 21.5 at 200 MHz (worst; 12.0 at 300 MHz) | 18.0 at 200 MHz (worst; 16.5 at 300 MHz) |" \
        in result.stdout
    assert "0.3 fF: pulsegen_4g8 (band 18, code 300) abc1234" in result.stdout
    assert "It is generated by `doc/wire_loads_table.py`" in " ".join(result.stdout.split())
