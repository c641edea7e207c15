import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_bench  # noqa: E402


def band_map(step=1.05, span=1.12, slowest=1.8e9, bands=32):
    return {band: (slowest * step ** band, slowest * step ** band * span) for band in range(bands)}


def reaching(spans):
    return [band for band, (low, high) in spans.items() if high >= 3.2e9 and low <= 4.8e9]


class Counted:
    def __init__(self, spans):
        self.spans = spans
        self.asked = set()

    def low(self, band):
        self.asked.add((band, 0))
        return self.spans[band][0]

    def high(self, band):
        self.asked.add((band, 1))
        return self.spans[band][1]


def test_overlap_of_shifted_nested_and_apart_bands():
    assert ring_bench.overlap_pct((1.0, 2.0), (1.5, 3.0)) == pytest.approx(50.0)
    assert ring_bench.overlap_pct((1.0, 4.0), (2.0, 3.0)) == pytest.approx(100.0)
    assert ring_bench.overlap_pct((1.0, 2.0), (2.5, 3.5)) == pytest.approx(-50.0)


@pytest.mark.parametrize("start", [0, 5, 11, 14, 20, 31])
def test_walk_finds_every_reaching_band_from_any_start(start):
    spans = band_map()
    counted = Counted(spans)
    assert ring_bench.reaching_bands(counted.low, counted.high, start, 0, 31) == reaching(spans)


def test_walk_from_inside_asks_little_outside():
    spans = band_map()
    counted = Counted(spans)
    bands = ring_bench.reaching_bands(counted.low, counted.high, 14, 0, 31)
    outside = {(band, end) for band, end in counted.asked if band not in bands}
    assert outside == {(0, 0), (bands[0] - 1, 1), (bands[-1] + 1, 0), (31, 1)}


def test_steps_outside_the_range_cost_an_end_and_a_range_end():
    spans = band_map()
    counted = Counted(spans)
    assert ring_bench.reaching_bands(counted.low, counted.high, 14, 0, 7) == []
    assert ring_bench.reaching_bands(counted.low, counted.high, 14, 24, 31) == []
    assert counted.asked == {(7, 1), (24, 0), (31, 1)}


def test_steps_searched_apart_find_a_band_that_falls_back():
    spans = band_map()
    # step 2 starts below the top of step 1, as the coarse steps do at ss_hot
    spans.update({band: (low / 1.15, high / 1.15) for band, (low, high) in spans.items() if band >= 16})
    found = []
    for first in range(0, 32, 8):
        counted = Counted(spans)
        found += ring_bench.reaching_bands(counted.low, counted.high, 14, first, first + 7)
    assert found == reaching(spans)


def test_no_band_in_a_gap():
    spans = {0: (1e9, 2e9), 1: (5e9, 6e9)}
    counted = Counted(spans)
    assert ring_bench.reaching_bands(counted.low, counted.high, 0, 0, 1) == []


class FakeRing:
    runs = 0
    cpu = 0.0

    def __init__(self, spans):
        self.spans = spans

    def frequency(self, band, code):
        return self.spans[band][0 if code == 0 else 1]

    def start_band(self):
        return 14


def test_figures_with_a_band_that_falls_back(capsys):
    spans = band_map()
    spans.update({band: (low / 1.15, high / 1.15) for band, (low, high) in spans.items() if band >= 16})
    ring_bench.measure(FakeRing(spans))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["fmin_ghz"]) == pytest.approx(1.8)
    assert float(figures["fmax_ghz"]) == pytest.approx(spans[31][1] / 1e9, abs=1e-4)
    assert float(figures["overlap_pct"]) == pytest.approx(ring_bench.overlap_pct(spans[15], spans[16]), abs=0.01)
