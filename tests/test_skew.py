import pathlib
import re
import sys
import tomllib

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_REF = 3.0e8
PERIOD = 1 / F_REF
LATE = 10e-12
VDD = 0.7


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt rx in out vdd vss\n.ends rx\n")
    return loop.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, F_REF)


def source_edges(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    values = [float(value) for value in re.search(r"PWL\((.*)\)", line).group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [start for (start, low), (_, high) in zip(points, points[1:]) if low == 0 and high > 0]
    falls = [start for (start, high), (_, low) in zip(points, points[1:]) if high > 0 and low == 0]
    return numpy.array(rises), numpy.array(falls)


# option
def test_q_late_option_in_ps():
    assert loop.arguments([]).q_late == 0.0
    assert loop.arguments(["--q-late", "10"]).q_late == 10.0
    assert loop.arguments(["--q-late", "-2.5"]).q_late == -2.5


@pytest.mark.parametrize("value", ["ten", "nan", "inf"])
def test_q_late_option_rejects_what_is_no_number(value):
    with pytest.raises(SystemExit):
        loop.arguments(["--q-late", value])


def test_skew_bench_runs_the_loop_bench_with_q_late():
    config = tomllib.loads((ROOT / "signoff/sourcelock.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    skew, plain = benches["skew"], benches["loop"]
    words = skew["command"].split()
    assert words[:2] == plain["command"].split()
    assert loop.arguments(words[2:]).q_late == 10.0
    assert skew["cell"] == plain["cell"] and skew["minutes"] == plain["minutes"]


# whole deck
def test_references_put_q_late_and_leave_i_alone(bench):
    plain_i, plain_i_falls = source_edges(bench.references(1e-10, 1.0, 0.0, 20e-9), "ref_i")
    plain_q, _ = source_edges(bench.references(1e-10, 1.0, 0.0, 20e-9), "ref_q")
    bench.q_late = LATE
    text = bench.references(1e-10, 1.0, 0.0, 20e-9)
    i_rises, i_falls = source_edges(text, "ref_i")
    q_rises, q_falls = source_edges(text, "ref_q")
    assert numpy.array_equal(i_rises, plain_i) and numpy.array_equal(i_falls, plain_i_falls)
    assert q_rises - plain_q == pytest.approx([LATE] * len(q_rises), abs=0.05e-12)
    count = min(len(i_rises), len(q_rises))
    assert q_rises[:count] - i_rises[:count] == pytest.approx([PERIOD / 4 + LATE] * count, abs=0.05e-12)
    assert q_falls[:count] - i_falls[:count] == pytest.approx([PERIOD / 4 + LATE] * count, abs=0.05e-12)


def test_references_keep_the_step_and_the_upstream_skew_on_i(bench):
    bench.q_late = LATE
    text = bench.references(1e-10, 5e-9, 30e-12, 20e-9, rise_late=2e-12)
    i_rises, _ = source_edges(text, "ref_i")
    q_rises, _ = source_edges(text, "ref_q")
    lags = q_rises[:len(i_rises)] - i_rises[:len(q_rises)]
    assert lags == pytest.approx([PERIOD / 4 + LATE - 1e-12] * len(lags), abs=0.05e-12)


# decks that stand in for Q
def test_balance_run_moves_q_late_and_leaves_i(bench, monkeypatch):
    bench.pulse_delay[(4, loop.TRIM_MID)] = 30e-12
    bench.otrim = {5: 31}
    monkeypatch.setattr(bench, "reference_delay", lambda rx_seed, trim, name: 120e-12)
    captured = []

    def core_deck(band, code, gain, rx_seed, trim, sampler_seed, otrim, i_edges, q_edges, stop, name, saves):
        captured.append((numpy.array(i_edges), numpy.array(q_edges)))
        raise loop.SimulationFailed("captured")

    monkeypatch.setattr(bench, "core_deck", core_deck)
    for late in (0.0, LATE):
        bench.q_late = late
        with pytest.raises(loop.SimulationFailed):
            bench.balance_run(17, 289, 1, 16 * F_REF, 0.3e-9, 4, 5, 64, 0.0)
    (i_plain, q_plain), (i_late, q_late) = captured
    assert list(i_late) == list(i_plain)
    assert q_late - q_plain == pytest.approx([LATE] * len(q_plain), abs=0.05e-12)
    # Q half way between I's edges, a quarter reference period after each
    assert q_plain[1] - i_plain[1] == pytest.approx(PERIOD / 4, rel=0.02)


def test_injection_skew_deck_moves_its_q_edge_late(bench, monkeypatch):
    decks = []

    def spice(name, body, method="trap", solver=""):
        # the deck's first attempt; the repeats with the default solver carry the same body
        if solver == "klu":
            decks.append(body)
        raise loop.SimulationFailed(f"{name}: captured")

    monkeypatch.setattr(bench, "seeded", lambda subckt, seed: "")
    monkeypatch.setattr(bench, "spice", spice)
    for late in (0.0, LATE):
        bench.q_late = late
        with pytest.raises(loop.SimulationFailed):
            bench.injection_skew(17, 289, 1, [1])
    plain, late = (source_edges(deck, "rq")[0] for deck in decks)
    i_rises, _ = source_edges(decks[1], "ri")
    assert late - plain == pytest.approx([LATE], abs=0.05e-12)
    assert late[0] > i_rises[0]


# edge timing
def test_mean_delay_takes_the_first_end_after_each_start():
    assert loop.mean_delay([0.0, 10.0, 20.0], [3.0, 13.0, 23.5]) == pytest.approx(3 + 0.5 / 3)
    assert loop.mean_delay([20.0, 0.0, 10.0], [23.0, 3.0, 13.0, 14.0]) == pytest.approx(3.0)
    # the last start has no end after it and is left out
    assert loop.mean_delay([0.0, 10.0, 20.0], [2.0, 12.0]) == pytest.approx(2.0)


def test_mean_delay_fails_with_no_following_edge():
    with pytest.raises(ValueError):
        loop.mean_delay([10.0], [2.0])
    with pytest.raises(ValueError):
        loop.mean_delay([1.0], [])


def square(t, first, high, edge=20e-12, period=PERIOD):
    """0/VDD wave of the reference period: high from first for high, every period, with linear edges."""
    phase = (t - first) % period
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - high) / edge, 0, 1)
    return VDD * (rising - falling)


def window_data(q_late, inj_rise=40e-12, inj_fall=46e-12, width=30e-12):
    t = numpy.arange(0, (loop.WINDOW_CYCLES + 1.5) * PERIOD, 0.25e-12)
    start = 0.2e-9
    i_pad = square(t, start, PERIOD / 2)
    q_pad = square(t, start + PERIOD / 4 + q_late, PERIOD / 2)
    x = numpy.abs(i_pad - q_pad)
    inj = numpy.maximum(square(t, start + inj_rise - width / 2, width, edge=5e-12),
                        square(t, start + PERIOD / 2 + inj_fall - width / 2, width, edge=5e-12))
    ck_ref = square(t, start + 30e-12, PERIOD / 2)
    return {"time": t, "v(ck_ref)": ck_ref, "v(ref_i_pad)": i_pad, "v(ref_q_pad)": q_pad, "v(xtile.x)": x,
            "v(xtile.inj)": inj}


@pytest.mark.parametrize("q_late", [LATE, -LATE])
def test_reference_timing_reads_q_late_and_x_high(bench, q_late):
    timing = bench.reference_timing(window_data(q_late))
    assert timing["q_late"] == pytest.approx(q_late, abs=0.1e-12)
    assert timing["x_high"] == pytest.approx(PERIOD / 4 + q_late, abs=0.1e-12)
    # pad crossings 10 ps into their 20 ps edges, pulse centres 2.5 ps past the middle of their 5 ps edges
    assert timing["inj_after_rise"] == pytest.approx(40e-12 + 2.5e-12 - 10e-12, abs=0.2e-12)
    assert timing["inj_after_fall"] == pytest.approx(46e-12 + 2.5e-12 - 10e-12, abs=0.2e-12)


def test_reference_timing_needs_the_window(bench):
    data = window_data(LATE)
    short = data["time"] < 4 * PERIOD
    with pytest.raises(loop.SimulationFailed):
        bench.reference_timing({name: values[short] for name, values in data.items()})
