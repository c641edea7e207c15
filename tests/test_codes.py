import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import clock_edges  # noqa: E402
import codes  # noqa: E402
import tile  # noqa: E402

PERIOD = 200e-12


def square(edges, stop, step=0.5e-12, vdd=0.7):
    """A waveform that toggles at each of edges, starting low, with 2 ps ramps."""
    t = numpy.arange(0, stop, step)
    v = numpy.zeros_like(t)
    level = 0.0
    for index, edge in enumerate(edges):
        level = vdd - level
        ramp = numpy.clip((t - edge) / 2e-12 + 0.5, 0, 1)
        v = v + (ramp if index % 2 == 0 else -ramp) * vdd
    return t, v


def clock_edges_at(period, count, start=100e-12, width=None):
    width = period / 2 if width is None else width
    return [moment for k in range(count) for moment in (start + k * period, start + k * period + width)]


# pulses

def test_pulses_widths_and_polarity():
    t, v = square([100e-12, 160e-12, 300e-12], 400e-12)
    starts, widths, high = clock_edges.pulses(t, v, 0.35)
    assert starts == pytest.approx([100e-12, 160e-12], abs=0.2e-12)
    assert widths == pytest.approx([60e-12, 140e-12], abs=0.2e-12)
    assert list(high) == [True, False]


def test_pulses_garbled_input_fails():
    with pytest.raises(ValueError):
        clock_edges.pulses([0, 1e-12], [0.0, float("nan")], 0.35)
    with pytest.raises(ValueError):
        clock_edges.pulses([0.0], [0.0], 0.35)


# runts

def runt_count(width_share):
    edges = clock_edges_at(PERIOD, 6)
    edges[5] = edges[4] + width_share * PERIOD
    t, v = square(edges, 1.5e-9)
    starts, widths, _ = clock_edges.pulses(t, v, 0.35)
    return clock_edges.runts(starts, widths, [(0.0, PERIOD)])


def test_runt_of_34_percent_is_found_and_36_is_not():
    assert len(runt_count(0.34)) == 1
    assert runt_count(0.36) == []


def test_runt_limit_takes_the_shorter_period_of_both_codes():
    # a 40 ps pulse across a change from 100 ps to 200 ps: 35 % of 100 is 35 ps, so it passes; in both orders
    starts, widths = [1e-9], [40e-12]
    assert clock_edges.runts(starts, widths, [(0.0, 200e-12), (1.02e-9, 100e-12)]) == []
    assert clock_edges.runts(starts, widths, [(0.0, 100e-12), (1.02e-9, 200e-12)]) == []
    # 30 ps fails against both
    assert clock_edges.runts(starts, [30e-12], [(0.0, 200e-12), (1.02e-9, 100e-12)]) == [0]
    assert clock_edges.runts(starts, [30e-12], [(0.0, 100e-12), (1.02e-9, 200e-12)]) == [0]
    # 60 ps sits under 35 % of 200 ps: a runt where both codes are slow
    assert clock_edges.runts(starts, [60e-12], [(0.0, 200e-12)]) == [0]


def test_runt_ratio_scales_to_the_forwarded_period():
    # a 1 ns pulse is fine against a 200 ps ring but a runt against its 3.2 ns forwarded clock
    assert clock_edges.runts([1e-9], [1e-9], [(0.0, PERIOD)]) == []
    assert clock_edges.runts([1e-9], [1e-9], [(0.0, PERIOD)], ratio=16) == [0]


def test_runts_garbled_input_fails():
    with pytest.raises(ValueError):
        clock_edges.runts([0.0], [1e-12], [])
    with pytest.raises(ValueError):
        clock_edges.runts([0.0, 1.0], [1e-12], [(0.0, PERIOD)])
    with pytest.raises(ValueError):
        clock_edges.runts([0.0], [1e-12], [(1.0, PERIOD), (0.5, PERIOD)])
    with pytest.raises(ValueError):
        clock_edges.runts([0.0], [1e-12], [(0.0, -PERIOD)])


# I/Q order

def iq(period=3.2e-9, count=4, q_lag=0.25):
    i_rises = numpy.arange(count) * period
    return i_rises, i_rises + period / 2, i_rises + q_lag * period, i_rises + (0.5 + q_lag) * period


def test_iq_in_order_has_no_swaps():
    assert clock_edges.iq_swaps(*iq()) == 0


def test_swapped_iq_pair_is_found():
    i_rises, i_falls, q_rises, q_falls = iq()
    # Q ahead of I: every edge follows the wrong one, and the first edge is not I's rise
    assert clock_edges.iq_swaps(q_rises, q_falls, i_rises, i_falls) == 16
    # one Q rise moved ahead of its I rise: two edges out of order
    q_rises = q_rises.copy()
    q_rises[2] = i_rises[2] - 10e-12
    assert clock_edges.iq_swaps(i_rises, i_falls, q_rises, q_falls) == 3


def test_a_missing_q_pulse_is_a_swap_and_a_whole_parked_cycle_is_not():
    i_rises, i_falls, q_rises, q_falls = iq()
    assert clock_edges.iq_swaps(i_rises, i_falls, numpy.delete(q_rises, 1), numpy.delete(q_falls, 1)) == 2
    parked = [numpy.delete(edges, 1) for edges in (i_rises, i_falls, q_rises, q_falls)]
    assert clock_edges.iq_swaps(*parked) == 0


def test_iq_garbled_input_fails():
    with pytest.raises(ValueError):
        clock_edges.iq_swaps([], [], [], [])
    with pytest.raises(ValueError):
        clock_edges.iq_swaps([float("nan")], [1.0], [0.5], [1.5])


# phase step

def ring(period, count, change=None, step=0.0, period_after=None):
    """Rising crossings of a ring whose phase runs on at period_after from change, plus a step in time."""
    moments = numpy.arange(count) * period
    if change is not None:
        after = moments >= change
        cycles = numpy.arange(count)[after] - change / period
        moments[after] = change + cycles * (period_after or period) + step
    return moments


def test_phase_step_known_answers_of_both_signs():
    late = ring(PERIOD, 40, change=3.05e-9, step=10e-12)
    early = ring(PERIOD, 40, change=3.05e-9, step=-4e-12)
    assert clock_edges.phase_step(late, 3.05e-9, 1e-9, 0.3e-9, 2e-9) == pytest.approx(10e-12, abs=0.01e-12)
    assert clock_edges.phase_step(early, 3.05e-9, 1e-9, 0.3e-9, 2e-9) == pytest.approx(-4e-12, abs=0.01e-12)


def test_phase_step_of_a_clean_frequency_change_is_zero():
    moments = ring(PERIOD, 40, change=3.05e-9, period_after=0.98 * PERIOD)
    assert clock_edges.phase_step(moments, 3.05e-9, 1e-9, 0.3e-9, 2e-9) == pytest.approx(0.0, abs=0.05e-12)


def test_phase_step_garbled_input_fails():
    moments = ring(PERIOD, 40)
    with pytest.raises(ValueError):
        clock_edges.phase_step(moments, 3.05e-9, 0.3e-9, 0.3e-9, 2e-9)
    with pytest.raises(ValueError):
        clock_edges.phase_step(moments[::-1], 3.05e-9, 1e-9, 0.3e-9, 2e-9)
    with pytest.raises(ValueError):
        clock_edges.phase_step(moments, 3.05e-9, 1e-9, 2e-9, 1e-9)


def test_ring_phase():
    moments = ring(PERIOD, 10)
    assert clock_edges.ring_phase(moments, 450e-12) == pytest.approx(0.25)
    assert clock_edges.ring_phase(moments, 590e-12) == pytest.approx(0.95)
    with pytest.raises(ValueError):
        clock_edges.ring_phase(moments, -1e-12)


# the repeat under gear

class StubBench:
    """Fails each run with the next of errors (None passes) and records the methods it was run with."""

    def __init__(self, *errors):
        self.errors = list(errors)
        self.methods = []

    def note(self, text):
        pass

    def spice(self, name, body, method="trap"):
        self.methods.append(method)
        error = self.errors.pop(0)
        if error:
            raise tile.SimulationFailed(f"{name}: {error}")


@pytest.mark.parametrize("error", ["doAnalyses: TRAN:  Timestep too small; time = 3.9e-08",
                                   "Transient op: timestep too small, trouble with node band0"])
def test_a_timestep_stop_runs_again_under_gear(error):
    bench = StubBench(error, None)
    codes.run(bench, "codes", "", ["v(ck0)"])
    assert bench.methods == ["trap", "gear"]


def test_another_failure_is_not_repeated():
    bench = StubBench("Error: unknown subckt: capbank", None)
    with pytest.raises(tile.SimulationFailed):
        codes.run(bench, "codes", "", ["v(ck0)"])
    assert bench.methods == ["trap"]


def test_a_stop_under_gear_fails():
    bench = StubBench("Timestep too small", "Timestep too small")
    with pytest.raises(tile.SimulationFailed):
        codes.run(bench, "codes", "", ["v(ck0)"])
    assert bench.methods == ["trap", "gear"]


# the plan split into three decks

BAND_PERIODS = {16: 226e-12, 15: 250e-12}
HIT = 20e-12


def plans():
    return [codes.Plan(BAND_PERIODS, HIT, kind) for kind in codes.KINDS]


def parking():
    return [plan for plan in plans() if plan.kind in codes.PARK_KINDS]


def test_each_deck_changes_one_input_a_period_of_x_from_the_first_change():
    dac, band, dither = plans()
    assert dac.x_period == band.x_period == dither.x_period
    for plan in (dac, band, dither):
        assert plan.changes[0] == codes.FIRST_CHANGE
        assert numpy.diff(plan.changes) == pytest.approx([plan.x_period] * (codes.CHANGES - 1))
    assert dac.bands == [(0, 16)]
    assert [code for _, code in dac.codes] == [255, 256] * 8 + [255]
    assert band.codes == [(0, 255)]
    assert [value for _, value in band.bands] == [16, 15] * 8 + [16]
    assert [time for time, _ in band.bands[1:]] == band.changes
    assert dac.dithers == band.dithers == [(0, 0)]
    assert dither.codes == [(0, 255)] and dither.bands == [(0, 16)]
    assert [value for _, value in dither.dithers] == [0, 1] * 8 + [0]
    assert [time for time, _ in dither.dithers[1:]] == dither.changes


def test_x_falls_x_setup_after_each_change():
    for plan in plans():
        falls = plan.x_start + plan.x_period / 2 + numpy.arange(40) * plan.x_period
        for change in plan.changes:
            assert numpy.min(numpy.abs(falls - change - codes.X_SETUP)) == pytest.approx(0, abs=1e-15)


def test_carries_land_x_step_of_a_ring_cycle_apart():
    dac = plans()[0]
    # less the carries' mean phase hit, which x's period carries along
    moved = numpy.array(dac.changes) - dac.changes[0] - numpy.arange(codes.CHANGES) * HIT
    cycles = moved / BAND_PERIODS[16]
    assert numpy.diff(cycles % 1) % 1 == pytest.approx([codes.X_STEP] * (codes.CHANGES - 1))


def test_each_deck_toggles_park_eight_times_from_a_park():
    for plan in parking():
        assert len(plan.toggles) == codes.PARK_TOGGLES // 2
        assert numpy.all(numpy.diff(plan.toggles) > plan.divided)
        assert [level for _, level in plan.park] == [0] + [1, 0] * 4
        assert plan.toggles[0] > codes.RESET_END
        assert plan.stop >= plan.toggles[-1] + codes.RELEASE_PERIODS * plan.divided
        assert plan.stop >= plan.changes[-1] + plan.x_period


def test_the_dither_deck_holds_park_low_and_ends_a_period_of_x_after_its_last_toggle():
    dither = plans()[2]
    assert dither.kind == "dither" and dither.toggles == [] and dither.park == [(0, 0)]
    assert dither.stop == pytest.approx(dither.changes[-1] + dither.x_period)


def test_band_deck_toggles_keep_the_divider_phases_of_the_second_half_of_the_walk():
    dac, band = parking()
    walk = [codes.RESET_END + dac.divided * (0.25 + number * (1 + codes.PARK_STEP))
            for number in range(codes.PARK_TOGGLES)]
    assert dac.toggles == pytest.approx(walk[:8], abs=1e-15)
    # the same phase after the divider's reset: whole divided periods earlier than in the walk
    shifts = (numpy.array(walk[8:]) - numpy.array(band.toggles)) / band.divided
    assert shifts == pytest.approx(numpy.round(shifts), abs=1e-9)
    assert numpy.all(shifts >= 1)


def test_the_decks_hold_16_carries_16_band_changes_16_dither_toggles_and_16_park_toggles():
    dac, band, dither = plans()
    assert len(dac.codes) - 1 + len(band.codes) - 1 == codes.CHANGES == 16
    assert len(dac.bands) - 1 + len(band.bands) - 1 == 16
    assert len(dac.toggles) + len(band.toggles) == 16
    assert dac.toggle_numbers + band.toggle_numbers == list(range(16))
    assert len(dither.dithers) - 1 == 16
    assert len({dac.name, band.name, dither.name}) == 3


def test_runt_schedule_follows_the_deck_own_bands():
    dac, band, _ = plans()
    assert dac.schedule() == [(0.0, BAND_PERIODS[16])]
    assert band.schedule()[1:3] == [(band.changes[0], 250e-12), (band.changes[1], 226e-12)]


def test_unknown_deck_kind_fails():
    with pytest.raises(ValueError):
        codes.Plan(BAND_PERIODS, HIT, "gain")


class NoteBench:
    def __init__(self):
        self.cpu = {"periods": (50.0, 60.0), "codes_dac": (200.0, 240.0), "codes_band": (210.0, 300.0),
                    "codes_dither": (190.0, 300.0)}
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def deck_figures(kind, steps, phases, divider_phases, runts=0, swaps=0, missed=0):
    return {"kind": kind, "runts": {"v(ck0)": list(range(runts)), "v(fwd_i)": []},
            "swaps": {"pad": swaps, "far end": 0}, "steps": steps, "phases": phases,
            "divider_phases": divider_phases, "missed": missed}


def test_judge_combines_the_decks(capsys):
    dac = deck_figures("dac", [10e-12, 27e-12], [0.0, 0.5], [0.0, 0.25], runts=1, swaps=2, missed=1)
    band = deck_figures("band", [-46e-12, 30e-12], [0.1, 0.2], [0.5, 0.75], runts=2, swaps=1)
    dither = deck_figures("dither", [0.4e-12, -0.7e-12], [0.3, 0.6], [], runts=1, swaps=1)
    codes.judge(NoteBench(), [dac, band, dither])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"runts": "4", "iq_swaps": "4", "phase_dev_ps": "-46.000", "phase_dev_dac_ps": "27.000",
                       "phase_dev_dither_ps": "-0.700", "phase_gap_dac": "0.500", "park_gap": "0.250",
                       "parks_missed": "1", "cpu_min": "15.00"}


def test_a_dither_step_larger_than_the_others_sets_phase_dev(capsys):
    dac = deck_figures("dac", [10e-12], [0.0], [0.0])
    band = deck_figures("band", [-12e-12], [0.0], [0.5])
    dither = deck_figures("dither", [15e-12], [0.0], [])
    codes.judge(NoteBench(), [dac, band, dither])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["phase_dev_ps"] == "15.000" and printed["phase_dev_dither_ps"] == "15.000"


def test_judge_needs_every_deck_in_order():
    dac = deck_figures("dac", [10e-12], [0.0], [0.0])
    band = deck_figures("band", [10e-12], [0.0], [0.5])
    dither = deck_figures("dither", [1e-12], [0.0], [])
    for decks in ([dac], [dac, band], [band, dac, dither], [dac, dither, band]):
        with pytest.raises(ValueError):
            codes.judge(NoteBench(), decks)


def test_a_slow_ring_gets_its_window_before_the_first_change():
    # ss_cold: band 16 at 2.46 GHz, its first crossing 0.22 ns after the start
    periods = {16: 407e-12, 15: 438e-12}
    for plan in (codes.Plan(periods, HIT, kind) for kind in codes.KINDS):
        first = plan.changes[0]
        assert first > codes.FIRST_CHANGE and first - codes.BEFORE_PERIODS * periods[16] >= periods[16]
        # every change, before and after, holds three crossings of the slower band
        assert plan.x_period - codes.SETTLE >= 3 * periods[15] and 0.5 / plan.x_period <= codes.FREF_MAX
        rises = 0.22e-9 + numpy.arange(200) * periods[15]
        for change in plan.changes:
            assert clock_edges.phase_step(rises, change, codes.BEFORE_PERIODS * periods[16], codes.SETTLE,
                                          plan.x_period) == pytest.approx(0.0, abs=1e-15)
