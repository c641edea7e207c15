import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import il_range  # noqa: E402

LOG = """Circuit: injection-locking range
f_free_ghz = 4.812
detune_pct = 2.500000e-01
drift1_ps = 0.31
drift2_ps = -0.12
period_err_ps = 0.05
locked = 1.000000e+00
width_ratio = 0.251
"""


class Ring:
    """A ring whose detune is slope * (code - zero) % and that locks from -down to +up."""

    def __init__(self, up, down, slope=0.04, zero=200):
        self.up, self.down, self.slope, self.zero = up, down, slope, zero
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        detune = self.slope * (code - self.zero)
        return detune, -self.down < detune < self.up


def test_figures_read_from_a_log():
    found = il_range.figures(LOG)
    assert found["detune_pct"] == pytest.approx(0.25)
    assert found["locked"] == 1.0
    assert found["width_ratio"] == pytest.approx(0.251)


@pytest.mark.parametrize("log", [LOG.replace("locked = 1.000000e+00\n", ""),
                                 LOG.replace("detune_pct = 2.500000e-01", "detune_pct = nan%"),
                                 LOG.replace("drift2_ps = -0.12", "drift2_ps = nan"),
                                 LOG + "detune_pct = 0.3\n",
                                 LOG.replace("locked = 1.000000e+00", "locked = 0.5"),
                                 ""])
def test_missing_garbled_or_repeated_figures_fail(log):
    with pytest.raises(il_range.RunFailed):
        il_range.figures(log)


def search(ring, code=200, slope=0.04):
    placer = il_range.Placer(code, slope)
    up = il_range.bracket(il_range.search_side(ring, placer, +1), +1)
    down = il_range.bracket(il_range.search_side(ring, placer, -1), -1)
    return up, down


@pytest.mark.parametrize("up, down", [(1.77, 1.01), (1.01, 1.77), (1.2, 1.3), (0.6, 2.6), (0.3, 3.5)])
def test_each_edge_is_bracketed_on_its_own_side(up, down):
    (up_in, up_out), (down_in, down_out) = search(Ring(up, down))
    assert 0 < up_in < up <= up_out
    assert 0 < down_in < down <= down_out


def test_a_range_inside_the_limits_is_decided_in_two_runs_a_side():
    ring = Ring(1.25, 1.3)
    (up_in, up_out), (down_in, down_out) = search(ring)
    assert len(ring.codes) == 4
    assert up_in == pytest.approx(il_range.INNER_PCT, abs=0.05)
    assert up_out == pytest.approx(il_range.OUTER_PCT, abs=0.05)
    assert down_in == pytest.approx(il_range.INNER_PCT, abs=0.05)


def test_a_wrong_first_guess_is_corrected_by_the_measured_line():
    ring = Ring(1.25, 1.25, slope=0.04, zero=230)
    (up_in, up_out), (down_in, down_out) = search(ring, code=200, slope=0.07)
    assert up_in < 1.25 <= up_out and down_in < 1.25 <= down_out
    assert up_out - up_in < 0.8 and down_out - down_in < 0.8


def test_a_bracket_across_a_limit_is_probed_at_the_limit():
    ring = Ring(1.1, 1.1)
    placer = il_range.Placer(200, 0.0303)
    inside, outside = il_range.bracket(il_range.search_side(ring, placer, +1), +1)
    assert len(ring.codes) == 3
    assert il_range.INNER_PCT - 0.05 <= inside < 1.1 <= outside


def test_bracket_takes_the_widest_lock_inside_the_narrowest_miss():
    points = [(1.0, True), (1.5, False), (1.25, True), (2.0, True), (-0.5, False)]
    assert il_range.bracket(points, +1) == (1.25, 1.5)
    assert il_range.bracket(points, -1) == (0.0, 0.5)


def test_a_ring_that_never_unlocks_gives_no_edge():
    (_, up_out), _ = search(Ring(50.0, 50.0))
    assert up_out is None


def test_a_falling_slope_is_refused():
    with pytest.raises(ValueError):
        il_range.Placer(200, -0.04)


def test_a_deck_without_its_step_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "il_range.sp"
    deck.write_text(il_range.DECK.read_text().replace(il_range.STEP_LINE, "tran 1p $&tstop"))
    monkeypatch.setattr(il_range, "DECK", deck)
    bench = il_range.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 300e6, 20)
    with pytest.raises(il_range.RunFailed):
        bench.run(46)


def test_the_deck_holds_the_step_line_once():
    assert il_range.DECK.read_text().count(il_range.STEP_LINE) == 1


def edges(ring, code=200, slope=0.04, span=0.1):
    placer = il_range.Placer(code, slope)
    return [il_range.bracket(il_range.search_side(ring, placer, side, il_range.EDGE_RUNS, span), side)
            for side in (+1, -1)]


@pytest.mark.parametrize("up, down", [(1.77, 1.01), (0.83, 0.79), (1.2, 2.6), (0.3, 3.5)])
def test_an_edge_search_brackets_each_edge_within_the_span_and_off_the_inner_limit(up, down):
    ring = Ring(up, down, zero=208)
    for edge, (inside, outside) in zip((up, down), edges(ring)):
        assert 0 < inside < edge <= outside <= inside + 0.1
        assert not inside < il_range.INNER_PCT < outside
    assert len(ring.codes) == len(set(ring.codes)) <= 2 * il_range.EDGE_RUNS


def test_a_range_like_tts_is_bracketed_within_the_span_in_nine_runs():
    ring = Ring(1.3, 0.95)
    (up_in, up_out), (down_in, down_out) = edges(ring, span=0.12)
    assert up_out - up_in == pytest.approx(0.12) and down_out - down_in == pytest.approx(0.12)
    assert len(ring.codes) == 9


def test_an_edge_search_stops_where_no_code_lies_between_lock_and_miss():
    ring = Ring(1.25, 1.25, slope=0.3)
    (up_in, up_out), (down_in, down_out) = edges(ring, slope=0.3)
    assert up_out - up_in == pytest.approx(0.3) and down_out - down_in == pytest.approx(0.3)
    assert len(ring.codes) < 2 * il_range.EDGE_RUNS


class FakeBench:
    def __init__(self, ring):
        self.run = ring
        self.cpu = {0: 1.0}


def test_a_bracket_wider_than_the_span_fails_the_bench(capsys):
    with pytest.raises(il_range.RunFailed, match="wide"):
        il_range.measure(FakeBench(Ring(1.25, 1.25, slope=0.3)), 200, 0.3, span=0.1)
    assert "il_up_locked_pct = 1.200" in capsys.readouterr().out
