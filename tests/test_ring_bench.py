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
    assert outside == {(0, 0), (bands[0] - 1, 1), (bands[-1] + 1, 0)}


def test_steps_outside_the_range_cost_an_end_and_a_range_end():
    spans = band_map()
    counted = Counted(spans)
    assert ring_bench.reaching_bands(counted.low, counted.high, 14, 0, 7) == []
    assert ring_bench.reaching_bands(counted.low, counted.high, 14, 24, 31) == []
    assert counted.asked == {(0, 0), (7, 1), (24, 0)}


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
    simulated = 0.0
    points_run = 0
    iterations = 0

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


# ---- the oscillator runs

LOG = """
  Measurements for Transient Analysis

tstart              =   4.22820e-10
tend                =   1.61212e-09

Note: Autostop after 1.612120e-09 s, all measurement conditions are fulfilled.
"""


def test_window_frequency_known_answer():
    # four periods from 0.42282 to 1.61212 ns: 3.3633 GHz (ff_cold, band 12 code 0)
    assert ring_bench.window_frequency(LOG) == pytest.approx(3.36332e9, rel=1e-5)


@pytest.mark.parametrize("log", [LOG.replace("4.22820e-10", "4.2282O-10"), LOG.replace("tstart", "tstrt"),
                                 LOG.replace("4.22820e-10", "1.7e-09"), "Error: no such vector v(p0)"])
def test_window_frequency_garbled_fails(log):
    with pytest.raises(ring_bench.tile.SimulationFailed):
        ring_bench.window_frequency(log)


def test_window_frequency_without_an_end_is_none():
    assert ring_bench.window_frequency(LOG.replace("tend", "xend")) is None


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    return ring_bench.tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 300e6)


def test_deck_is_tile_frequency_but_for_the_run_control(bench, monkeypatch):
    """Same circuit, .ic and window as Tile.frequency; only the step cap, the stop and what is saved differ."""
    decks = []
    monkeypatch.setattr(bench, "spice", lambda name, body: decks.append(body) or LOG)
    bench.frequency(12, 0, ring_bench.GAIN)
    ours = ring_bench.oscillator_deck(bench, 12, 0, 3.3e9, 2e-12)
    control = (".tran", ".option", ".save", ".nodeset")
    assert [line for line in decks[0].splitlines() if not line.startswith(control)] == \
        [line for line in ours.splitlines() if not line.startswith(control)]
    tran = [line.split() for line in ours.splitlines() if line.startswith(".tran")][0]
    assert float(tran[4]) == pytest.approx(2e-12)
    assert float(tran[2]) == pytest.approx(ring_bench.run_length(3.3e9))
    assert ".option autostop acct" in ours.splitlines()


class FakeBench:
    """Stands in for Tile.spice: fails at the caps in fail, and reads 3.3633 GHz otherwise."""
    vdd = 0.7

    def __init__(self, fail=(), window=LOG):
        self.fail, self.window, self.caps, self.decks = fail, window, [], []

    def oscillator(self, band, code, gain):
        return ""

    def ring_ic(self):
        return ""

    def spice(self, name, body, quick_op=True):
        cap = float([line for line in body.splitlines() if line.startswith(".tran")][0].split()[4])
        self.caps.append(cap)
        self.decks.append(body)
        if cap in self.fail:
            raise ring_bench.tile.SimulationFailed(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 2.3e-10")
        return self.window


def ring_with(fake, expected=3.3e9):
    ring = ring_bench.Ring.__new__(ring_bench.Ring)
    ring.bench, ring.measured, ring.runs, ring.cpu, ring.simulated, ring.points = fake, {}, 0, 0.0, 0.0, {}
    ring.points_run, ring.iterations = 0, 0
    ring.estimate = lambda band, code: expected
    return ring


def test_one_run_a_point_at_2_ps():
    fake = FakeBench()
    ring = ring_with(fake)
    assert ring.frequency(0, 0) == pytest.approx(3.36332e9, rel=1e-5)
    assert ring.frequency(0, 0) == pytest.approx(3.36332e9, rel=1e-5)
    assert fake.caps == [2e-12] and ring.runs == 1
    assert ring.simulated == pytest.approx(1.61212e-9)


def test_timestep_too_small_runs_again_as_tile_frequency_runs_it():
    fake = FakeBench(fail={2e-12})
    ring = ring_with(fake)
    assert ring.frequency(0, 0) == pytest.approx(3.36332e9, rel=1e-5)
    assert fake.caps == [2e-12, 1e-12] and ring.runs == 2
    # the first run searches its operating point by source stepping, the second as ngspice does by default
    assert ".option noopiter gminsteps=0" in fake.decks[0]
    assert "gminsteps" not in fake.decks[1] and ".nodeset" not in fake.decks[1]


def test_later_runs_start_newton_from_a_measured_operating_point():
    fake = FakeBench(window=LOG + OP_LOG)
    ring = ring_with(fake)
    ring.frequency(0, 0)
    ring.frequency(1, 0)
    assert ".nodeset" not in fake.decks[0]
    assert ".nodeset v(ictl)=0.269541" in fake.decks[1].splitlines()
    assert ".option gminsteps=0" in fake.decks[1].splitlines() and "noopiter" not in fake.decks[1]


def test_timestep_too_small_at_1_ps_fails():
    ring = ring_with(FakeBench(fail={2e-12, 1e-12}))
    with pytest.raises(ring_bench.tile.SimulationFailed, match="Timestep too small"):
        ring.frequency(0, 0)


def test_a_window_that_does_not_end_runs_once_longer_then_fails():
    fake = FakeBench(window=LOG.replace("tend", "xend"))
    ring = ring_with(fake)
    with pytest.raises(ring_bench.tile.SimulationFailed, match="did not end"):
        ring.frequency(0, 0)
    stops = [float(line.split()[2]) for deck in fake.decks for line in deck.splitlines() if line.startswith(".tran")]
    assert ring.runs == 2 and stops[1] > 3 * stops[0]


def test_a_ring_far_faster_than_its_estimate_runs_again_with_a_finer_step():
    # 10 GHz where 5 GHz was expected: the 2 ps cap is a fiftieth of its period, so it runs again at 1 ps
    fake = FakeBench(window=LOG.replace("1.61212e-09", "8.22820e-10"))
    ring = ring_with(fake, expected=5e9)
    assert ring.frequency(31, 511) == pytest.approx(10e9, rel=1e-5)
    assert fake.caps == [pytest.approx(2e-12), pytest.approx(1e-12)]


def test_step_cap_is_a_hundredth_of_the_period_up_to_2_ps():
    assert ring_bench.step_cap(2e9) == pytest.approx(2e-12)
    assert ring_bench.step_cap(10e9) == pytest.approx(1e-12)


OP_LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
band0_src                                    0
band0                              4.56729e-10
code3                              5.70911e-11
p0                                           0
p4                                         0.7
xdac.c3_t                          1.2e-08
xdac.c3_b                             0.699
xdiv.a0                               0.699949
ictl                                  0.269541
vdd#branch                         -1.2e-04

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_the_table_and_skips_branches():
    voltages = ring_bench.operating_point(OP_LOG)
    assert voltages["ictl"] == pytest.approx(0.269541)
    assert voltages["xdiv.a0"] == pytest.approx(0.699949)
    assert len(voltages) == 9 and not any("#" in node for node in voltages)
    assert ring_bench.operating_point("no table here") == {}


def test_nodeset_sets_the_new_logic_and_leaves_the_held_ring_to_ic():
    text = ring_bench.nodeset(ring_bench.operating_point(OP_LOG), 1, 8, 0.7)
    levels = dict(line[len(".nodeset v("):].split(")=") for line in text.splitlines())
    assert float(levels["band0"]) == pytest.approx(0.7) and float(levels["band0_src"]) == pytest.approx(0.7)
    assert float(levels["code3"]) == pytest.approx(0.7)
    assert float(levels["xdac.c3_t"]) == pytest.approx(0.7) and float(levels["xdac.c3_b"]) == pytest.approx(0.0)
    assert float(levels["ictl"]) == pytest.approx(0.269541)
    assert "p0" not in levels and "p4" not in levels
    # only the nodes of the measured table, none made up
    assert set(levels) == set(ring_bench.operating_point(OP_LOG)) - {"p0", "p4"}
    assert ring_bench.nodeset({}, 1, 8, 0.7) == ""
