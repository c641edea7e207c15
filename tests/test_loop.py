import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

F_REF = 3.0e8


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt rx in out vdd vss\n.ends rx\n")
    return loop.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, F_REF)


def edges(text):
    pairs = re.search(r"PWL\((.*)\)", text).group(1).split()
    points = [(float(pairs[index]), float(pairs[index + 1])) for index in range(0, len(pairs), 2)]
    rises = [start for (start, low), (_, high) in zip(points, points[1:]) if low == 0 and high > 0]
    falls = [start for (start, high), (_, low) in zip(points, points[1:]) if high > 0 and low == 0]
    return numpy.array(rises), numpy.array(falls)


def test_reference_rise_late_moves_rising_edges_only_one_way(bench):
    half = 0.5 / F_REF
    plain_rises, plain_falls = edges(bench.reference("ref_i", 1e-10, 1.0, 0.0, 10e-9))
    rises, falls = edges(bench.reference("ref_i", 1e-10, 1.0, 0.0, 10e-9, rise_late=2e-12))
    assert rises - plain_rises == pytest.approx([1e-12] * len(rises))
    assert falls - plain_falls == pytest.approx([-1e-12] * len(falls))
    assert plain_falls[0] - plain_rises[0] == pytest.approx(half)


def test_reference_shift_applies_after_its_time(bench):
    plain_rises, _ = edges(bench.reference("ref_i", 1e-10, 5e-9, 0.0, 20e-9))
    rises, _ = edges(bench.reference("ref_i", 1e-10, 5e-9, 30e-12, 20e-9))
    moved = rises - plain_rises
    assert moved[plain_rises < 5e-9] == pytest.approx([0.0] * int(numpy.sum(plain_rises < 5e-9)))
    assert moved[plain_rises > 5e-9] == pytest.approx([30e-12] * int(numpy.sum(plain_rises > 5e-9)))


def test_decisions_read_at_both_edges(bench):
    period = 1 / F_REF
    window = numpy.arange(5) * period
    t = numpy.linspace(0, 4 * period, 4001)
    # dec high over the first half of each cycle: the falling-edge reads see 1, the rising-edge reads 0
    dec = numpy.where((t % period) < period / 2 - 0.1 * period, 0.0, 0.7)
    dec = numpy.where((t % period) < 0.1 * period, 0.0, dec)
    reads = bench.decisions(t, dec, window)
    assert len(reads) == 8
    assert list(reads) == [1, 0] * 4
    assert bench.decisions(t, numpy.zeros_like(t), window).mean() == 0
