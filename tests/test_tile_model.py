import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import tile_model  # noqa: E402


def write_trace(path, rows):
    lines = [" ".join(tile_model.COLUMNS)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def row(cycle, rise_offset, fall_offset, rise_early, fall_early, trim=70, tracking=1, count=16, level=46 * 1024):
    return [cycle, cycle * 3333.3, 3, 1, tracking, level // 1024, level, trim, count, rise_offset, fall_offset,
            rise_early, fall_early, 1, 1]


def test_trace_drops_cycles_before_reset(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [[0, 551.2] + ["x"] * 7 + [0.0, 0.0] + ["x"] * 4, row(1, 1.0, 2.0, 1, 0), row(2, 1.0, 2.0, 0, 1)])
    trace = tile_model.read_trace(path)
    assert list(trace["cycle"]) == [1, 2]
    assert list(trace["fall_offset_ps"]) == [2.0, 2.0]


def test_trace_with_a_wrong_header_or_a_short_row_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("cycle time_ps\n1 2\n")
    with pytest.raises(tile_model.ModelFailed):
        tile_model.read_trace(path)
    write_trace(path, [row(1, 1.0, 2.0, 1, 0), row(2, 1.0, 2.0, 0, 1)[:-1], row(3, 1.0, 2.0, 0, 1)])
    with pytest.raises(tile_model.ModelFailed):
        tile_model.read_trace(path)


def test_settled_figures_of_a_known_trace(tmp_path):
    path = tmp_path / "trace.txt"
    # two windows of four: offsets move from 1/3 ps to 2/4 ps, rise reads 3 ps later than fall at the end
    rows = [row(k, 1.0, 3.0, k % 2, (k + 1) % 2) for k in range(4)]
    rows += [row(k, 4.5, 1.5, k % 2, 1, trim=71 + k % 2, level=47 * 1024 + 512) for k in range(4, 8)]
    write_trace(path, rows)
    figures = tile_model.settled(tile_model.read_trace(path), 4)
    assert figures["drift_ps"] == pytest.approx(1.0)
    assert figures["offset_ps"] == pytest.approx(3.0)
    assert figures["skew_ps"] == pytest.approx(3.0)
    assert figures["rise_early"] == pytest.approx(0.5) and figures["fall_early"] == pytest.approx(1.0)
    assert figures["trim_span"] == 1 and figures["trim"] == 72
    assert figures["level"] == pytest.approx(47.5)
    assert figures["every_sixteen"] and figures["tracking_gear"] and figures["injecting"]


def test_settled_sees_a_missing_ring_cycle_and_a_short_trace(tmp_path):
    path = tmp_path / "trace.txt"
    rows = [row(k, 1.0, 1.0, 1, 0) for k in range(7)] + [row(7, 1.0, 1.0, 1, 0, count=15)]
    write_trace(path, rows)
    trace = tile_model.read_trace(path)
    assert not tile_model.settled(trace, 4)["every_sixteen"]
    with pytest.raises(tile_model.ModelFailed):
        tile_model.settled(trace, 5)


def test_fit_must_hold_every_key(tmp_path):
    with pytest.raises(tile_model.ModelFailed):
        tile_model.run(tmp_path, {"fref_hz": 3e8})


def test_model_locks_and_the_servo_cancels_the_skew(tmp_path):
    fit = {"fref_hz": 3e8, "cycles": 6000, "fit_band": 20, "fit_code": 46.0, "fit_hz": 4.8e9, "lsb_hz": 2.0e6,
           "beta": 0.45, "share": 0.25, "skew_trim0_ps": 22.2, "skew_trim32_ps": 12.6, "skew_trim64_ps": 3.0,
           "skew_trim96_ps": -6.6, "skew_trim127_ps": -15.9, "upstream_ps": 2.0, "null_ps": 0.5,
           "start_phase": -0.25, "preset_code": 56, "preset_frac": 0, "preset_trim": 64, "slip_step": 24,
           "settle_cycles": 1, "acq_cycles": 48, "acq_shift": 8, "track_shift": 5, "servo": 1,
           "path_delay_ps": 20.0, "step_ps": 0.0}
    figures = tile_model.settled(tile_model.run(tmp_path, fit), 256)
    assert figures["every_sixteen"] and figures["pol_right"] and figures["tracking_gear"]
    # 5 ps of rise lateness at -0.3 ps a code wants the trim near 64 + 17
    assert abs(figures["trim"] - (64 + 5.0 / 0.3)) <= 2
    assert abs(figures["skew_ps"]) < 1.0
    # the decisions balance at the sampler's null, not at zero offset
    assert figures["offset_ps"] == pytest.approx(0.5, abs=0.5)
    assert numpy.isfinite(figures["level"])


def test_reach_sets_the_tracking_step(tmp_path):
    fit = {"fref_hz": 3e8, "cycles": 1500, "fit_band": 20, "fit_code": 200.0, "fit_hz": 4.8e9, "lsb_hz": 2.0e6,
           "beta": 0.45, "share": 0.25, "skew_trim0_ps": 22.2, "skew_trim32_ps": 12.6, "skew_trim64_ps": 3.0,
           "skew_trim96_ps": -6.6, "skew_trim127_ps": -15.9, "upstream_ps": 0.0, "null_ps": 0.5,
           "start_phase": -0.25, "preset_code": 204, "preset_frac": 0, "preset_trim": 64, "slip_step": 24,
           "settle_cycles": 1, "acq_cycles": 48, "acq_shift": 8, "track_shift": 5, "servo": 0,
           "path_delay_ps": 20.0, "step_ps": 0.0, "span": 0.1, "reach_on": 1}
    figures = tile_model.settled(tile_model.run(tmp_path, fit), 256)
    assert figures["every_sixteen"] and figures["pol_right"] and figures["tracking_gear"]
    # lock is lost at beta span / 8 of f_out, 13.5 LSB below the acquired code, and the pull overshoots a little
    reach, step = map(int, re.search(r"reach (\d+) LSB, tracking step (\d+)", (tmp_path / "vvp.log").read_text())
                      .groups())
    assert 13 <= reach <= 20
    assert step == reach * 15 // 32
    with pytest.raises(tile_model.ModelFailed):
        tile_model.run(tmp_path, {**fit, "spam": 1})
