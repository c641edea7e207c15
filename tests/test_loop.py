import math
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import tile  # noqa: E402
import tile_model  # noqa: E402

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


def test_decisions_split_by_the_injection_they_follow(bench):
    period = 1 / F_REF
    edges = numpy.arange(5) * period
    t = numpy.linspace(0, 4 * period, 4001)
    # high from a tenth to six tenths of each cycle: the falling-edge reads (I rising) see 1, the rising-edge
    # reads (I falling) see 0, and the other way round for the complement
    high = ((t % period) > 0.1 * period) & ((t % period) < 0.6 * period)
    rise, fall = bench.decisions(t, numpy.where(high, 0.7, 0.0), edges)
    assert list(rise) == [1, 1, 1, 1] and list(fall) == [0, 0, 0, 0]
    rise, fall = bench.decisions(t, numpy.where(high, 0.0, 0.7), edges)
    assert list(rise) == [0, 0, 0, 0] and list(fall) == [1, 1, 1, 1]


def ring_and_strobe(first_rise, strobe_at, period=208e-12, stop=0.9e-9):
    t = numpy.linspace(0, stop, 90001)
    p0 = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * (t - first_rise) / period)
    smp = numpy.where((t > strobe_at) & (t < strobe_at + 50e-12), 0.7, 0.0)
    return {"time": t, "v(xtile.p0)": p0, "v(xtile.smp)": smp}


@pytest.mark.parametrize("offset", [-12e-12, 0.0, 7e-12])
def test_aligned_delay_puts_the_centre_offset_ahead_of_a_crossing(bench, offset):
    period = 208e-12
    data = ring_and_strobe(0.05e-9, 0.7e-9, period)
    delay = bench.aligned_delay(data, 0.6e-9, offset)
    centre = 0.7e-9 + (delay - 0.6e-9)
    # the centre lands offset ahead of a whole number of periods after the first crossing
    phase = ((centre + offset - 0.05e-9) / period) % 1
    assert min(phase, 1 - phase) == pytest.approx(0, abs=2e-3)
    assert abs(delay - 0.6e-9) <= period / 2 + 1e-13


def test_aligned_delay_needs_a_strobe(bench):
    data = ring_and_strobe(0.05e-9, 0.7e-9)
    data["v(xtile.smp)"] = numpy.zeros_like(data["time"])
    with pytest.raises(loop.SimulationFailed):
        bench.aligned_delay(data, 0.6e-9, 0.0)


# the tt 4.8 GHz window of the loop bench's development run: a walk down, then back up
WALK_CODES = [278, 277, 276, 273, 272, 269, 268, 267, 270, 271]
WALK_RISE = [1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
WALK_FALL = [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]


def walk_offsets(codes, ps_per_lsb=-0.55):
    return [3.0 + ps_per_lsb * (code - 270) for code in codes]


def test_correction_sign_of_a_walk_down_and_back():
    assert loop.correction_sign(WALK_CODES, walk_offsets(WALK_CODES), WALK_RISE, WALK_FALL) == (True, True)


def test_correction_sign_sees_a_dac_of_the_wrong_sign():
    dac, logic = loop.correction_sign(WALK_CODES, walk_offsets(WALK_CODES, 0.55), WALK_RISE, WALK_FALL)
    assert not dac and logic


def test_correction_sign_sees_swapped_decisions():
    swapped = [1 - value for value in WALK_RISE], [1 - value for value in WALK_FALL]
    dac, logic = loop.correction_sign(WALK_CODES, walk_offsets(WALK_CODES), *swapped)
    assert dac and not logic


def test_correction_sign_needs_a_moving_code_and_agreeing_decisions():
    still = [270] * 10
    assert loop.correction_sign(still, walk_offsets(still), WALK_RISE, WALK_FALL)[0] is False
    alternate = [1, 0] * 5
    assert loop.correction_sign(WALK_CODES, walk_offsets(WALK_CODES), alternate, alternate[::-1])[1] is False


def test_correction_sign_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        loop.correction_sign(WALK_CODES, walk_offsets(WALK_CODES)[:-1], WALK_RISE, WALK_FALL)


def ring_after_step(beta, step, base=(1.0, -1.0), before=6, after=6, drift=0.0):
    """Offsets of a ring that follows a reference step by beta of its error at each injection, drifting by drift
    an injection."""
    offsets = [base[index % 2] + drift * index for index in range(before)]
    error = step
    for index in range(before, before + after):
        offsets.append(base[index % 2] + drift * index - error)
        error *= 1 - beta
    return numpy.array(offsets)


def test_step_response_of_a_known_ring():
    offsets = ring_after_step(0.6, 10.0)
    response = loop.step_response(offsets, 6, 10.0)
    assert response == pytest.approx([0.0, 0.6, 0.84, 0.936, 0.9744, 0.98976])


def test_step_response_drops_the_rise_fall_skew_and_a_drift_and_keeps_the_sign():
    late = loop.step_response(ring_after_step(0.5, 10.0, base=(4.0, -3.0), drift=-0.8), 6, 10.0)
    early = loop.step_response(ring_after_step(0.5, -10.0, base=(-2.0, 5.0), before=7, after=5, drift=1.1), 7,
                                  -10.0)
    assert late == pytest.approx([0.0, 0.5, 0.75, 0.875, 0.9375, 0.96875])
    assert early == pytest.approx([0.0, 0.5, 0.75, 0.875, 0.9375])


def test_first_moved_finds_the_step_in_either_kind():
    assert loop.first_moved(ring_after_step(0.6, 10.0, before=7), 10.0) == 7
    assert loop.first_moved(ring_after_step(0.6, 10.0, before=8), 10.0) == 8


def test_first_moved_needs_a_step():
    with pytest.raises(ValueError):
        loop.first_moved(ring_after_step(0.6, 0.0), 10.0)


def test_step_response_needs_injections_before_the_step():
    with pytest.raises(ValueError):
        loop.step_response(ring_after_step(0.6, 10.0, before=3), 3, 10.0)
    with pytest.raises(ValueError):
        loop.step_response(ring_after_step(0.6, 10.0), 6, 0.0)


def test_step_error_is_the_worst_difference_either_way_after_the_first():
    slow = loop.step_response(ring_after_step(0.5, 10.0), 6, 10.0)
    fast = loop.step_response(ring_after_step(1.0, 10.0), 6, 10.0)
    assert loop.step_error(fast, slow, 4) == pytest.approx(50.0)
    assert loop.step_error(slow, fast, 4) == pytest.approx(50.0)
    assert loop.step_error(fast, fast, 4) == 0.0
    first_only = numpy.array(fast)
    first_only[0] = 0.7
    assert loop.step_error(first_only, fast, 4) == 0.0


def test_step_error_needs_enough_injections():
    response = loop.step_response(ring_after_step(0.5, 10.0), 6, 10.0)
    with pytest.raises(ValueError):
        loop.step_error(response, response[:3], 4)


# balance run: a ring of known period, correction and zero, under the sweep of chirp()
PERIOD = 312.5e-12


def swept_ring(beta, zero, period=PERIOD, first=1.0e-9, start_phase=4e-12, high=0.03, low=-0.11, steps=12,
               skew=0.0, fall_zero=None):
    """Centres and the ring's rising crossings of an ideal ring that each injection pulls beta of the way from its
    phase towards zero. With skew, the even (I rising) centres sit skew / 2 late of the chirp and the odd ones
    skew / 2 early, and the odd ones pull towards fall_zero."""
    centres, _ = loop.chirp(first, period, high, low, steps)
    centres = centres + numpy.where(numpy.arange(len(centres)) % 2 == 0, skew / 2, -skew / 2)
    zeros = numpy.where(numpy.arange(len(centres)) % 2 == 0, zero, zero if fall_zero is None else fall_zero)
    rises, phase = [], start_phase
    crossing = first + start_phase
    rises += list(crossing - period * numpy.arange(6, 0, -1))
    befores = []
    for index, centre in enumerate(centres):
        phase = crossing - centre
        befores.append(phase)
        crossing -= beta * (phase - zeros[index])
        nxt = centres[index + 1] if index + 1 < len(centres) else centre + 9 * period
        while crossing < nxt - period / 2:
            rises.append(crossing)
            crossing += period
    return centres, numpy.array(sorted(rises)), numpy.array(befores)


def settling_ring(early, settled, until, stop, step=0.5e-12, pulse=None):
    """p0 of a ring running at period early before until and settled after it, and inj low or one pulse."""
    t = numpy.arange(0.0, stop, step)
    phase = numpy.where(t < until, t / early, until / early + (t - until) / settled)
    inj = numpy.zeros_like(t) if pulse is None else numpy.where((t > pulse) & (t < pulse + 80e-12), 0.7, 0.0)
    return {"time": t, "v(p0)": 0.35 - 0.35 * numpy.cos(2 * numpy.pi * (phase + 0.25)), "v(inj)": inj}


@pytest.mark.parametrize("settled", [311.1e-12, 314.0e-12])
def test_free_running_line_reads_the_settled_period_past_the_start(settled):
    data = settling_ring(316.4e-12, settled, 1.2e-9, 5e-9)
    free_hz, crossing = loop.free_running_line(data, 0.7, PERIOD)
    assert 1 / free_hz == pytest.approx(settled, abs=0.02e-12)
    rises = loop.measure.crossings(data["time"], data["v(p0)"], 0.35, "rise")
    assert crossing == pytest.approx(rises[numpy.argmin(numpy.abs(rises - loop.BALANCE_FIRST))])
    assert abs(crossing - loop.BALANCE_FIRST) < 316.4e-12 / 2


def test_free_running_line_fails_on_an_injection_or_a_short_run():
    with pytest.raises(loop.SimulationFailed, match="injection"):
        loop.free_running_line(settling_ring(316.4e-12, 311.1e-12, 1.2e-9, 5e-9, pulse=3e-9), 0.7, PERIOD)
    with pytest.raises(loop.SimulationFailed, match="fewer than"):
        loop.free_running_line(settling_ring(316.4e-12, 311.1e-12, 1.2e-9, 3e-9), 0.7, PERIOD)


def test_free_running_core_holds_x_low_past_its_stop(bench, monkeypatch):
    seen = {}

    def core_deck(band, code, gain, rx_seed, trim, sampler_seed, otrim, i_edges, q_edges, stop, name, saves):
        seen.update(i_edges=list(i_edges), q_edges=list(q_edges), stop=stop, otrim=otrim)
        return settling_ring(220e-12, 208.3e-12, 1.2e-9, stop)

    bench.otrim = {5: 40}
    monkeypatch.setattr(bench, "core_deck", core_deck)
    free_hz, _ = bench.free_running(27, 446, 1, 4, 64, 5)
    assert 1 / free_hz == pytest.approx(208.3e-12, abs=0.02e-12)
    assert seen["i_edges"] == seen["q_edges"] and min(seen["i_edges"]) > seen["stop"]
    assert seen["stop"] > loop.FREE_RUN_FROM + loop.FREE_RUN_PERIODS / (16 * F_REF) and seen["otrim"] == 40


def test_chirp_sweeps_the_detuning_from_high_to_low():
    centres, detunings = loop.chirp(1e-9, PERIOD, 0.03, -0.11, 12)
    assert len(centres) == 14 and len(detunings) == 13
    assert numpy.diff(centres) == pytest.approx(8 * PERIOD - detunings)
    assert detunings[0] == detunings[1] == pytest.approx(0.03 * PERIOD)
    assert detunings[-1] == pytest.approx(-0.11 * PERIOD)


@pytest.mark.parametrize("beta, zero", [(0.6, 5e-12), (1.0, -3e-12), (1.3, 0.0)])
def test_injection_phases_and_correction_fit_recover_a_known_ring(beta, zero):
    centres, rises, befores = swept_ring(beta, zero)
    before, after, periods, cycles = loop.injection_phases(rises, centres, PERIOD)
    assert before == pytest.approx(befores, abs=1e-15)
    assert after == pytest.approx(befores - beta * (befores - zero), abs=1e-15)
    assert periods == pytest.approx([PERIOD] * len(periods))
    assert list(cycles) == [8] * len(cycles)
    found_beta, detuning = loop.correction_fit(before[1:], after[1:], 2e-12)
    assert found_beta == pytest.approx(beta, rel=1e-6)
    assert detuning == pytest.approx(beta * (2e-12 - zero), abs=1e-16)


def test_injection_phases_see_a_slip():
    centres, rises, _ = swept_ring(0.0, 0.0, high=0.1, low=0.1, steps=12)
    _, _, _, cycles = loop.injection_phases(rises, centres, PERIOD)
    assert list(cycles[:2]) == [8, 8] and 7 in cycles


def test_injection_phases_need_crossings_between_injections():
    centres, rises, _ = swept_ring(1.0, 0.0)
    before = loop.injection_phases(rises[rises > centres[0]], centres, PERIOD)[0]
    assert numpy.isnan(before[0]) and numpy.all(numpy.isfinite(before[1:]))
    with pytest.raises(ValueError):
        loop.injection_phases(rises[(rises < centres[3]) | (rises > centres[4])], centres, PERIOD)


def test_correction_fit_takes_the_injections_near_the_turn():
    # full correction to +11 ps near the turn, saturating below -10 ps
    before = numpy.array([12.0, 9.0, 6.0, 3.0, 0.0, -3.0, -6.0, -10.0, -14.0, -20.0])
    after = numpy.where(before > -8.0, 11.0 + 0.1 * before, 11.0 + 0.1 * before + 0.5 * (before + 8.0))
    beta, detuning = loop.correction_fit(before, after, 4.0, count=5)
    assert beta == pytest.approx(0.9) and detuning == pytest.approx(4.0 - 11.4)
    beta, _ = loop.correction_fit(before, after, -12.0, count=5)
    assert beta < 0.8


def test_correction_fit_rejects_a_ring_that_runs_away():
    before = numpy.array([1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        loop.correction_fit(before, 1.5 * before, 2.0)
    with pytest.raises(ValueError):
        loop.correction_fit(before[:2], before[:2], 2.0)


def test_balance_phase_between_the_early_and_the_late_decisions_in_either_order():
    phases = numpy.array([6.0, 2.0, -2.0, -6.0, -10.0]) * 1e-12
    early = phases < -3e-12
    middle, gap = loop.balance_phase(phases, early)
    assert middle == pytest.approx(-4e-12) and gap == pytest.approx(4e-12)
    middle, _ = loop.balance_phase(phases[::-1], early[::-1])
    assert middle == pytest.approx(-4e-12)


def test_balance_phase_takes_the_turn_with_fewest_wrong_decisions():
    phases = numpy.array([-10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 2.0]) * 1e-12
    early = numpy.array([1, 1, 0, 1, 0, 0, 0], dtype=bool)
    middle, _ = loop.balance_phase(phases, early)
    assert middle in (pytest.approx(-7e-12), pytest.approx(-3e-12))


def test_balance_phase_fails_on_one_sign():
    with pytest.raises(ValueError):
        loop.balance_phase([1e-12, 2e-12, 3e-12], [False, False, False])
    with pytest.raises(ValueError):
        loop.balance_phase([1e-12, 2e-12], [True])


def test_balance_phase_leans_towards_the_slower_decision():
    phases = numpy.array([6.0, 2.0, -2.0, -6.0]) * 1e-12
    early = phases < 0
    tau = 4.5e-12
    # the turn at -1 ps: the early read 1 ps from it resolves tau * ln(3) later than the late one 3 ps away
    resolves = numpy.array([20.0, 30.0, 30.0 + 4.5 * math.log(3.0), 20.0]) * 1e-12
    middle, gap = loop.balance_phase(phases, early, resolves, tau)
    assert middle == pytest.approx(-1e-12) and gap == pytest.approx(4e-12)
    middle, _ = loop.balance_phase(phases[::-1], early[::-1], resolves[::-1], tau)
    assert middle == pytest.approx(-1e-12)
    middle, _ = loop.balance_phase(phases, early, numpy.array([20.0, 30.0, numpy.nan, 20.0]) * 1e-12, tau)
    assert middle == pytest.approx(0.0)


def test_resolve_times_from_the_strobe_to_the_outputs_parting():
    t = numpy.linspace(0, 1e-9, 10001)
    strobe = numpy.where((t > 0.2e-9) & (t < 0.3e-9), 0.7, 0.0)
    plus = numpy.where(t > 0.24e-9, 0.7, 0.7 - 0.0)
    minus = numpy.where(t > 0.24e-9, 0.0, 0.7)
    times = loop.resolve_times(t, strobe, plus, minus, 0.7, [0.1e-9, 0.5e-9])
    assert times[0] == pytest.approx(40e-12, abs=2e-13)
    assert numpy.isnan(times[1])


def test_tile_fit_puts_the_model_at_the_tile_balance():
    centres, rises, _ = swept_ring(1.0, 11e-12, period=208e-12)
    before, after, periods, cycles = loop.injection_phases(rises, centres, 208e-12)
    early = before < 5e-12
    sweep = {"before": before, "after": after, "periods": periods, "cycles": cycles, "early": early,
             "resolves": numpy.full(len(before), numpy.nan), "used": len(before),
             "rising": numpy.arange(len(before)) % 2 == 0, "delays": numpy.full(len(before), 40e-12)}
    fit = loop.tile_fit(sweep, 289, 1.69e6, 4.8e9)
    assert fit["beta"] == pytest.approx(1.0) and fit["free_hz"] == pytest.approx(1 / 208e-12)
    assert -4e-12 > fit["detuning"] > -11e-12 and fit["zero"] == pytest.approx(11e-12)
    assert fit["centre_skew"] == pytest.approx(0.0)
    # eight periods at the balance code are a detuning longer than eight of 16 f_ref
    period = 1 / (1 / 208e-12 + (fit["balance_code"] - 289) * 1.69e6)
    assert 8 * (period - 1 / 4.8e9) == pytest.approx(fit["detuning"], rel=1e-3)
    with pytest.raises(loop.SimulationFailed):
        loop.tile_fit({**sweep, "used": 3}, 289, 1.69e6, 4.8e9)


def test_edge_kinds_follow_the_alternating_edges_of_i():
    edges = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    rising, delays, single = loop.edge_kinds(numpy.array([0.04, 1.05, 2.04, 3.05]) * 1e-9, edges)
    assert list(rising) == [True, False, True, False] and all(single)
    assert delays == pytest.approx(numpy.array([40, 50, 40, 50]) * 1e-12)
    _, _, single = loop.edge_kinds(numpy.array([0.04, 1.05, 1.5, 3.05]) * 1e-9, edges)
    assert list(single) == [True, True, False, False]
    with pytest.raises(loop.SimulationFailed):
        loop.edge_kinds(numpy.array([-0.1, 0.04]) * 1e-9, edges)


def test_paired_correction_fit_recovers_beta_and_each_kinds_zero():
    centres, rises, _ = swept_ring(0.9, 6e-12, skew=5e-12, fall_zero=-2e-12)
    before, after, _, _ = loop.injection_phases(rises, centres, PERIOD)
    rising = numpy.arange(len(before)) % 2 == 0
    beta, zeros = loop.paired_correction_fit(before[1:], after[1:], rising[1:], (0.0, 0.0))
    assert beta == pytest.approx(0.9, rel=1e-6)
    assert zeros == pytest.approx((6e-12, -2e-12), abs=1e-16)
    with pytest.raises(ValueError):
        loop.paired_correction_fit(before[1:], after[1:], numpy.ones(len(before) - 1, dtype=bool), (0.0, 0.0))


def steady_befores(beta, zeros, skew, detuning, period=PERIOD, count=400):
    """The last rising and falling phases before injection of an ideal ring held at a detuning an interval, its
    rising centres skew late of the falling ones."""
    crossing, centre, befores = 0.0, 0.0, []
    for index in range(count):
        centre += 8 * period - detuning + (skew if index % 2 == 0 else -skew)
        crossing += 8 * period * round((centre - crossing) / (8 * period))
        befores.append(crossing - centre)
        crossing -= beta * (befores[-1] - zeros[index % 2])
    return befores[-2], befores[-1]


@pytest.mark.parametrize("beta", [0.6, 1.0, 1.22])
def test_balance_skew_is_zero_where_both_kinds_sit_at_their_turns(beta):
    zeros, nulls = (3e-12, -1e-12), (-8e-12, -2e-12)
    turns = (zeros[0] + nulls[0], zeros[1] + nulls[1])
    target = -loop.balance_skew(0.0, turns, nulls, beta)
    rise, fall = steady_befores(beta, zeros, target, beta * (nulls[0] + nulls[1]) / 2)
    assert (rise, fall) == pytest.approx(turns, abs=1e-16)
    # a skew off the target by 4 ps shows as a balance skew of 4 ps, and moves the kinds apart
    assert loop.balance_skew(target + 4e-12, turns, nulls, beta) == pytest.approx(4e-12)
    rise, fall = steady_befores(beta, zeros, target + 4e-12, beta * (nulls[0] + nulls[1]) / 2)
    assert (rise - turns[0]) - (fall - turns[1]) == pytest.approx(-2 * 4e-12 / (2 - beta), abs=1e-16)
    # kinds alike leave the centres' own skew
    assert loop.balance_skew(5e-12, (1e-12, 1e-12), (2e-12, 2e-12), beta) == pytest.approx(5e-12)


def test_tile_fit_reads_each_kind_of_injection():
    period, beta, tau = 312.5e-12, 1.1, 4.5e-12
    centres, rises, _ = swept_ring(beta, 8e-12, period=period, high=0.03, low=-0.18, steps=15, skew=4e-12,
                                   fall_zero=2e-12)
    before, after, periods, cycles = loop.injection_phases(rises, centres, period)
    rising = numpy.arange(len(before)) % 2 == 0
    turns = numpy.where(rising, -5e-12, 1e-12)
    early = before < turns
    assert early[rising].any() and not early[rising].all() and early[~rising].any() and not early[~rising].all()
    resolves = 30e-12 - tau * numpy.log(numpy.abs(before - turns) / 1e-12)
    sweep = {"before": before, "after": after, "periods": periods, "cycles": cycles, "early": early,
             "resolves": resolves, "used": len(before), "rising": rising,
             "delays": numpy.where(rising, 44e-12, 40e-12)}
    fit = loop.tile_fit(sweep, 271, 1.18e6, 3.2e9)
    assert fit["beta"] == pytest.approx(beta, rel=1e-6)
    assert fit["turns"] == pytest.approx([-5e-12, 1e-12], abs=1e-15)
    assert fit["zeros"] == pytest.approx([8e-12, 2e-12], abs=1e-15)
    assert fit["nulls"] == pytest.approx([-13e-12, -1e-12], abs=1e-15)
    assert fit["null"] == pytest.approx(-7e-12, abs=1e-15) and fit["detuning"] == pytest.approx(-7.7e-12)
    assert fit["centre_skew"] == pytest.approx(4e-12)
    assert fit["balance_skew"] == pytest.approx(4e-12 - 6e-12 + beta * 12e-12 / 2, abs=1e-15)
    with pytest.raises(loop.SimulationFailed):
        loop.tile_fit({**sweep, "early": numpy.where(rising, True, early)}, 271, 1.18e6, 3.2e9)


class FitBench:
    fref = 2e8
    fout = 3.2e9


def test_model_fit_moves_the_rx_curve_to_the_balance_skew():
    curve = {0: 10e-12, 32: 5e-12, 64: 0.0, 96: -5e-12, 127: -12e-12}
    tile_figures = {"code": 271, "free_hz": 3.2e9, "beta": 1.1, "null": -7e-12, "balance_skew": 3e-12}
    fit = loop.model_fit(FitBench(), 8, tile_figures, 1.18e6, curve, 2e-12, 40)
    skews = {code: fit[f"skew_trim{code}_ps"] * 1e-12 for code in tile_model.TRIM_POINTS}
    # at the balance run's trim the model's skew with the upstream one is the tile's balance skew
    assert numpy.interp(40, tile_model.TRIM_POINTS, list(skews.values())) + 2e-12 == pytest.approx(3e-12)
    assert skews[96] - skews[64] == pytest.approx(-5e-12)
    assert loop.curve_trim(skews, -2e-12) == pytest.approx(59.2)
    assert fit["null_ps"] == pytest.approx(-7.0) and fit["upstream_ps"] == pytest.approx(2.0)


def banded(scale, share=3.6e-4, runs=None):
    """A ring whose bands sit at the tile module's table times scale, each code share of a band higher."""
    def frequency(band, code, gain, periods=4, step="1p"):
        if runs is not None:
            runs.append((band, code))
        return tile.BAND_TABLE.get(band, 0.0) * scale * (1 + share * (code - 256))
    return frequency


@pytest.mark.parametrize("scale", [1.0, 0.93, 1.12])
def test_quick_preset_finds_the_band_nearest_mid_code_in_few_runs(bench, monkeypatch, scale):
    runs = []
    monkeypatch.setattr(bench, "frequency", banded(scale, runs=runs))
    band, exact, lsb_hz = bench.quick_preset(1)
    target = bench.fout
    best = min(tile.BAND_TABLE, key=lambda probed: abs(tile.BAND_TABLE[probed] * scale - target))
    assert band == best and len(runs) <= 4
    assert tile.BAND_TABLE[band] * scale * (1 + 3.6e-4 * (exact - 256)) == pytest.approx(target)
    assert lsb_hz == pytest.approx(tile.BAND_TABLE[band] * scale * 3.6e-4)


def test_quick_preset_fails_where_no_band_runs_or_the_dac_falls(bench, monkeypatch):
    monkeypatch.setattr(bench, "frequency", banded(1.0, share=-3.6e-4))
    with pytest.raises(loop.SimulationFailed):
        bench.quick_preset(1)
    monkeypatch.setattr(bench, "frequency", banded(0.0))
    with pytest.raises(loop.SimulationFailed):
        bench.quick_preset(1)


CORE_CELLS = (".subckt pulsegen x en ictl b0 b1 b2 inj smp stb vdd vss\n.ends pulsegen\n"
              ".subckt sampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 vdd vss\n.ends sampler\n"
              ".subckt rx in out t0 t1 t2 t3 t4 t5 t6 vdd vss\n.ends rx\n"
              ".subckt xor2 a b y vdd vss\n.ends xor2\n")


def test_core_deck_runs_again_at_1_ps_only_on_a_timestep_stop(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE_CELLS)
    core = tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, F_REF)
    runs = []

    def spice(name, body, method="trap"):
        runs.append([line for line in body.splitlines() if line.startswith(".tran")][0].split()[1])
        if len(runs) == 1:
            raise tile.SimulationFailed(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-10")
        (tmp_path / f"{name}.dat").write_text("time v(p0)\n0 0\n1e-9 0.7\n")

    core.spice = spice
    data = core.core_deck(17, 289, 1, 4, 40, 5, 30, [1e-9, 2.6e-9], [1.8e-9, 3.4e-9], 4e-9, "balance", ["v(p0)"])
    assert runs == ["3.000e-12", "1.000e-12"] and list(data["v(p0)"]) == [0.0, 0.7]

    # at a corner that takes the fine step, the first attempt is already finer
    runs.clear()
    core.first_step = tile.FINE_STEP
    core.core_deck(17, 289, 1, 4, 40, 5, 30, [1e-9, 2.6e-9], [1.8e-9, 3.4e-9], 4e-9, "balance", ["v(p0)"])
    assert runs == ["2.000e-12", "1.000e-12"]

    def broken(name, body, method="trap"):
        raise tile.SimulationFailed(f"{name}: exit 1")

    core.spice = broken
    with pytest.raises(tile.SimulationFailed):
        core.core_deck(17, 289, 1, 4, 40, 5, 30, [1e-9], [1.8e-9], 2e-9, "balance", ["v(p0)"])


# window: a ring that its short pins to each pulse centre and that runs free between pulses
RING_PERIOD = 1 / (16 * F_REF)
INJECTION_SPACING = 8 * RING_PERIOD


def pinned_ring(offset, drift=0.0, starved=None, injections=26):
    """Injection centres and rising crossings of p0: one at each centre, and seven between centres on a line of
    period RING_PERIOD + drift that meets the next centre offset late. The interval after injection starved keeps
    only its first and last free crossings, both outside the periods that place the ring."""
    centres = 1e-9 + INJECTION_SPACING * numpy.arange(injections)
    rises = list(centres[0] + offset - (RING_PERIOD + drift) * numpy.arange(4, 0, -1))
    for index, centre in enumerate(centres):
        rises.append(centre)
        if index + 1 == injections:
            rises += list(centre + RING_PERIOD * numpy.arange(1, 5))
            break
        free = range(1, 8) if index != starved else (1, 7)
        rises += [centres[index + 1] + offset - (8 - count) * (RING_PERIOD + drift) for count in free]
    return centres, numpy.array(rises)


def window_data(centres, rises):
    """Every waveform that Bench.window reads: p0 (and ck0) as a sine through the crossings, injection pulses
    30 ps wide at mid-supply, ck_ref rising 0.3 of an injection spacing after every other centre, the logic's
    outputs held."""
    t = numpy.arange(rises[0] + 0.3 * RING_PERIOD, rises[-1] - 0.3 * RING_PERIOD, 0.5e-12)
    p0 = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * numpy.interp(t, rises, numpy.arange(len(rises))))
    # ramps of 10 ps, so the pulse edges interpolate exactly between time points
    distance = numpy.min(numpy.abs(t[:, None] - centres[None, :]), axis=1)
    inj = numpy.clip(0.7 * (20e-12 - distance) / 10e-12, 0.0, 0.7)
    first_edge = centres[1] + 0.3 * INJECTION_SPACING
    ck_ref = numpy.where((t > first_edge - 0.5 / F_REF) & (((t - first_edge) * F_REF) % 1 < 0.5), 0.7, 0.0)
    held = numpy.zeros_like(t)
    data = {"time": t, "v(xtile.p0)": p0, "v(ck0)": p0, "v(xtile.inj)": inj, "v(ck_ref)": ck_ref,
            "v(pol)": held + 0.7, "v(dec)": held, "i(vdd)": held - 1e-3}
    data.update({f"v(code{bit})": held for bit in range(tile.CODE_BITS)})
    return data


@pytest.mark.parametrize("offset, drift", [(6e-12, 0.0), (-4e-12, 0.0), (6e-12, 0.5e-12), (-4e-12, -0.5e-12)])
def test_window_phase_is_the_free_running_ring_carried_to_the_centre(bench, offset, drift):
    figures = bench.window(window_data(*pinned_ring(offset, drift)), 0.9)
    assert figures["counts"] == [16] * loop.WINDOW_CYCLES
    assert figures["met_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    # the line leaves each centre 8 drifts early of the next, so the outputs sit 4.5 drifts early of it
    assert figures["mean_ps"] == pytest.approx((offset - 4.5 * drift) * 1e12, abs=0.05)
    assert figures["spread_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["pinned_ps"] == pytest.approx(0.0, abs=0.05)


def test_free_phases_read_the_line_after_the_injection_before_each():
    centres, rises = pinned_ring(6e-12, 0.5e-12)
    start, stop = centres[5] - 1e-12, centres[9] + 1e-12
    found, phases = loop.free_phases(rises, centres, RING_PERIOD, start, stop)
    assert found == pytest.approx(centres[5:10])
    assert phases == pytest.approx([6e-12] * 5, abs=1e-16)
    # the phase each injection left is 8 drifts earlier than the one the next injection meets
    after = loop.injection_phases(rises, centres[4:10], RING_PERIOD)[1]
    assert after[:-1] == pytest.approx([2e-12] * 5, abs=1e-16)


def test_free_phases_need_an_injection_before_the_window():
    centres, rises = pinned_ring(6e-12)
    with pytest.raises(ValueError, match="no injection before"):
        loop.free_phases(rises, centres, RING_PERIOD, centres[0] - 1e-12, centres[3])
    with pytest.raises(ValueError, match="no injection between"):
        loop.free_phases(rises, centres, RING_PERIOD, centres[3] + 1e-12, centres[3] + 2e-12)


def test_cycle_phase_is_the_free_running_phase_or_nan():
    centres, rises = pinned_ring(-4e-12)
    assert loop.cycle_phase(rises, centres, RING_PERIOD, centres[4] - 1e-12, centres[6] - 1e-12) == \
        pytest.approx(-4e-12, abs=1e-16)
    assert numpy.isnan(loop.cycle_phase(rises, centres, RING_PERIOD, centres[0] - 1e-12, centres[1] - 1e-12))
    assert numpy.isnan(loop.cycle_phase(rises, centres, RING_PERIOD, centres[3] + 1e-12, centres[3] + 2e-12))


def test_window_reads_the_dac_sign_from_the_free_running_phase(bench):
    figures = bench.window(window_data(*pinned_ring(6e-12)), 0.9)
    known = [value for value in figures["offsets_ps"] if not numpy.isnan(value)]
    assert len(known) >= loop.WINDOW_CYCLES - 1
    assert known == pytest.approx([6.0] * len(known), abs=0.05)
    assert figures["pinned_offsets_ps"] == pytest.approx([0.0] * loop.WINDOW_CYCLES, abs=0.05)


def test_window_fails_without_free_running_crossings_between_injections(bench):
    data = window_data(*pinned_ring(6e-12, starved=16))
    with pytest.raises(loop.SimulationFailed, match="free-running ring: 0 ring crossings"):
        bench.window(data, 0.9)


# window rule: a ring steered by the acquisition gear's code, one LSB a decision two cycles late, and corrected by
# beta at each injection
EDGE_TO_CENTRE = 0.2e-9


def steered_ring(beta, start_phase, lsb_ps=0.7, start_lsb=5, cycles=13):
    """Rising crossings, injection centres, the window's reference edges, codes and both kinds' decisions of a
    ring that starts start_lsb above its balance code and drifts lsb_ps an injection interval for each LSB."""
    edges = 2e-9 + numpy.arange(cycles + 1) / F_REF
    centres = numpy.sort(numpy.concatenate([edges[:-1], edges[:-1] + 0.5 / F_REF]) + EDGE_TO_CENTRE)
    spacing = 0.5 / F_REF
    codes = [start_lsb] * cycles
    reads = numpy.zeros((cycles, 2))
    phase = start_phase
    rises = list(centres[0] + phase - RING_PERIOD * numpy.arange(6, 0, -1))
    for index, centre in enumerate(centres):
        cycle, kind = divmod(index, 2)
        reads[cycle, kind] = phase < 0
        after = phase - beta * phase
        period = (spacing - lsb_ps * 1e-12 * codes[cycle]) / 8
        rises += list(centre + after + period * numpy.arange(8))
        phase = after + 8 * period - spacing
        if kind == 1:
            step = sum(-1 if early else 1 for early in reads[cycle])
            for later in range(cycle + 2, cycles):
                codes[later] += step
    window = slice(1, 1 + loop.WINDOW_CYCLES)
    return (numpy.array(rises), centres, edges[1:loop.WINDOW_CYCLES + 2], 256 + numpy.array(codes[window]),
            reads[window, 0], reads[window, 1])


def steered_rule(beta, start_phase, balance_beta=0.9):
    rises, centres, edges, codes, rise, fall = steered_ring(beta, start_phase)
    held = numpy.ones(loop.WINDOW_CYCLES)
    return loop.window_rule(rises, centres, edges, [16] * loop.WINDOW_CYCLES, rise, fall, (held, held), codes,
                            RING_PERIOD, balance_beta)


EARLIER_RULE = ["every_sixteen", "rise_both", "fall_both", "pol_right", "dac_right", "logic_right"]


@pytest.mark.parametrize("start_phase", [-6e-12, 0.0, 2e-12])
def test_window_rule_needs_the_injection_to_correct(start_phase):
    # without correction the ring meets every condition of the earlier rule, and is not locked
    plain = steered_rule(0.0, start_phase)
    assert all(plain[key] for key in EARLIER_RULE)
    assert plain["beta"] == pytest.approx(0.0, abs=1e-6) and plain["window_locked"] == 0

    corrected = steered_rule(0.9, start_phase)
    assert corrected["beta"] == pytest.approx(0.9, abs=1e-6)
    assert corrected["toward_zero"] and corrected["window_locked"] == 1


def test_window_rule_takes_beta_within_its_share_of_the_balance_runs():
    assert steered_rule(0.9, -4e-12, balance_beta=0.75)["window_locked"] == 1
    assert steered_rule(0.9, -4e-12, balance_beta=1.2)["window_locked"] == 1
    # half and twice the balance run's beta
    assert steered_rule(0.45, -4e-12)["beta_right"] is False
    assert steered_rule(1.8, -4e-12)["beta_right"] is False
    pushed = steered_rule(-0.05, -4e-12)
    assert pushed["beta"] == pytest.approx(-0.05, abs=1e-6) and pushed["window_locked"] == 0


def test_window_correction_fails_without_crossings_between_injections():
    rises, centres, edges, _, _, _ = steered_ring(0.9, 0.0)
    gap = (rises > centres[6] + 1e-12) & (rises < centres[7] - 1e-12)
    with pytest.raises(ValueError, match="0 ring crossings"):
        loop.window_correction(rises[~gap], centres, edges, RING_PERIOD)


def sawtooth(beta, zero, drift, injections=12):
    """A ring settled under injections every INJECTION_SPACING that drifts by drift an interval: its crossings,
    the centres, and the mean offset of every crossing between two centres from the grid that splits each
    interval into eight."""
    before = zero + drift / beta
    after = before - beta * (before - zero)
    centres = 1e-9 + INJECTION_SPACING * numpy.arange(injections)
    period = RING_PERIOD + drift / 8
    rises = list(centres[0] + before - period * numpy.arange(6, 0, -1))
    offsets = []
    for index, centre in enumerate(centres):
        crossings = centre + after + period * numpy.arange(8)
        rises += list(crossings)
        if 3 <= index < 9:
            offsets += list(crossings - (centre + RING_PERIOD * numpy.arange(8)))
    return numpy.array(rises), centres, float(numpy.mean(offsets))


@pytest.mark.parametrize("beta, zero, drift", [(0.9, 2e-12, 3e-12), (0.9, 2e-12, -3e-12), (0.5, -1e-12, 1e-12),
                                               (0.5, -1e-12, -1e-12)])
def test_carried_phases_are_the_mean_of_every_free_crossing(beta, zero, drift):
    rises, centres, mean = sawtooth(beta, zero, drift)
    carried = loop.carried_phases(rises, centres, RING_PERIOD, centres[3] - 1e-12, centres[9] - 1e-12)
    assert len(carried) == 6
    assert carried == pytest.approx([mean] * 6, abs=1e-16)
    # the injections meet the ring drift / beta from zero, and the outputs carry it 9/16 of the drift nearer
    met = loop.free_phases(rises, centres, RING_PERIOD, centres[3] - 1e-12, centres[9] - 1e-12)[1]
    assert met == pytest.approx([zero + drift / beta] * 6, abs=1e-16)
    assert mean == pytest.approx(zero + drift / beta - 9 * drift / 16, abs=1e-16)


def test_carried_phases_need_a_whole_interval():
    rises, centres, _ = sawtooth(0.9, 0.0, 2e-12)
    with pytest.raises(ValueError, match="no interval"):
        loop.carried_phases(rises, centres, RING_PERIOD, centres[-1] - 1e-12, centres[-1] + 1e-9)
    with pytest.raises(ValueError, match="no interval"):
        loop.carried_phases(rises, centres, RING_PERIOD, centres[3] + 1e-12, centres[4] - 1e-12)


STEP_FIT = {"fref_hz": 3e8, "cycles": 4000, "fit_band": 20, "fit_code": 200.0, "fit_hz": 4.8e9, "lsb_hz": 2.0e6,
            "beta": 0.6, "share": 0.25, "skew_trim0_ps": 22.2, "skew_trim32_ps": 12.6, "skew_trim64_ps": 3.0,
            "skew_trim96_ps": -6.6, "skew_trim127_ps": -15.9, "upstream_ps": 0.0, "null_ps": 0.5,
            "start_phase": -0.25, "preset_code": 210, "preset_frac": 0, "preset_trim": 64, "slip_step": 24,
            "settle_cycles": 1, "acq_cycles": 48, "acq_shift": 8, "track_shift": 5, "servo": 1,
            "path_delay_ps": 20.0, "step_ps": loop.STEP_PS}


def model_response(folder, fit):
    trace = tile_model.run(folder, fit)
    rows = slice(fit["cycles"] // 2 - 8, fit["cycles"] // 2 + 8)
    offsets = numpy.column_stack([trace["rise_offset_ps"][rows], trace["fall_offset_ps"][rows]]).ravel()
    return loop.step_response(offsets, loop.first_moved(offsets, loop.STEP_PS), loop.STEP_PS)


def test_the_same_model_in_two_gears_differs_by_the_gear_alone(tmp_path):
    # The window used to take its step in the acquisition gear and the model in the tracking gear. The model
    # against itself in the two gears shows what the gears alone made of step_err_pct.
    tracking = model_response(tmp_path / "tracking", STEP_FIT)
    acquiring = model_response(tmp_path / "acquiring", {**STEP_FIT, "acq_cycles": 65535,
                                                         "acq_shift": loop.WINDOW_SHIFT})
    again = model_response(tmp_path / "again", STEP_FIT)
    assert loop.step_error(tracking, acquiring, loop.STEP_INJECTIONS) > 10
    assert loop.step_error(tracking, again, loop.STEP_INJECTIONS) == 0


def test_window_logic_tracks_from_the_edge_after_the_window(bench, monkeypatch):
    monkeypatch.setattr(bench, "compile_logic", lambda: None)
    monkeypatch.setattr(bench, "assembly", lambda rx_seed, sampler_seed: "")
    monkeypatch.setattr(bench, "spice_stepped", lambda name, deck, step: None)
    monkeypatch.setattr(loop.measure, "read_wrdata", lambda path, names: {})
    bench.otrim = {1: 32}
    bench.whole(20, 300.5, 2e6, 64, 1, 1, 4e-9, 40e-9, True, "whole")
    presets = dict(line.split() for line in (bench.folder / "preset.txt").read_text().splitlines())
    assert int(presets["acq_cycles"]) == loop.WINDOW_CYCLES
    assert int(presets["acq_shift"]) == loop.WINDOW_SHIFT and int(presets["track_shift"]) == 5
    assert int(presets["code"]) == 300 and int(presets["frac"]) == 512


def test_core_deck_drives_the_seeded_reference_path(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE_CELLS)
    core = tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, F_REF)
    bodies = []

    def spice(name, body, method="trap"):
        bodies.append(body)
        (tmp_path / f"{name}.dat").write_text("time v(p0)\n0 0\n1e-9 0.7\n")

    core.spice = spice
    core.core_deck(17, 289, 1, 4, 40, 5, 30, [1e-9, 2.6e-9, 4.2e-9], [1.8e-9, 3.4e-9, 5.0e-9], 6e-9, "balance",
                   ["v(p0)"])
    lines = bodies[0].splitlines()
    line = {text.split()[0]: text for text in lines if text.strip()}
    assert line["Xrx_i"].split()[-1] == "rx_s4" and line["Xrx_i"].split()[1:3] == ["ref_i", "ri"]
    assert line["Xrx_q"].split()[-1] == "rx" and line["Xxor"].split()[-1] == "xor2_s4"
    assert line["Xpulse"].split()[-1] == "pulsegen_s4" and line["Xsampler"].split()[-1] == "sampler_s5"
    assert line["Rref_i"].split()[-1] == "50" and line["Rref_q"].split()[-1] == "50"
    # trim 40 on rx_i's taps
    assert [float(line[f"Vtrim{bit}_src"].split()[-1]) > 0 for bit in range(7)] == [0, 0, 0, 1, 0, 1, 0]
    rises, falls = edges(line["Vref_i"])
    assert list(rises) == pytest.approx([1e-9, 4.2e-9]) and list(falls) == pytest.approx([2.6e-9])
    rises, falls = edges(line["Vref_q"])
    assert list(rises) == pytest.approx([1.8e-9, 5.0e-9]) and list(falls) == pytest.approx([3.4e-9])


@pytest.mark.parametrize("rises, expected", [((0.42e-9, 0.93e-9), 125e-12), ((0.42e-9,), None)])
def test_reference_delay_from_i_edges_to_x_rising(tmp_path, rises, expected):
    (tmp_path / "cells.spice").write_text(CORE_CELLS)
    core = tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, F_REF)
    t = numpy.linspace(0, 1.25e-9, 1251)
    x = sum(numpy.where((t > moment) & (t < moment + 0.1e-9), 0.7, 0.0) for moment in rises)

    def spice(name, body, method="trap"):
        assert "rx_s4" in body and "xor2_s4" in body
        (tmp_path / f"{name}.dat").write_text("time v(x)\n" + "".join(f"{a} {b}\n" for a, b in zip(t, x)))

    core.spice = spice
    if expected is None:
        with pytest.raises(tile.SimulationFailed):
            core.reference_delay(4, 40)
    else:
        assert core.reference_delay(4, 40) == pytest.approx(expected, abs=1e-12)


def test_balance_run_places_i_and_q_as_the_whole_deck_does(bench, monkeypatch):
    seen = {}

    def core_deck(band, code, gain, rx_seed, trim, sampler_seed, otrim, i_edges, q_edges, stop, name, saves):
        seen.update(i_edges=numpy.asarray(i_edges), q_edges=numpy.asarray(q_edges), trim=trim, otrim=otrim)
        raise loop.SimulationFailed("stop here")

    bench.pulse_delay[(6, tile.TRIM_MID)] = 116e-12
    bench.otrim = {5: 45}
    monkeypatch.setattr(bench, "reference_delay", lambda seed, trim, name: 120e-12)
    monkeypatch.setattr(bench, "core_deck", core_deck)
    with pytest.raises(loop.SimulationFailed):
        bench.balance_run(8, 271, 1, 3.2e9, 0.47e-9, 6, 5, 45, -2e-12)
    i_edges, q_edges = seen["i_edges"], seen["q_edges"]
    centres, _ = loop.chirp(0.47e-9 + 2 / 3.2e9, 1 / 3.2e9, loop.BALANCE_HIGH, loop.BALANCE_LOW, loop.BALANCE_STEPS)
    nominal = centres - 236e-12
    # I's rising edges (the even ones) 2 ps early of its falling ones, as rise_late -2 ps; Q half way between
    assert i_edges[0::2] - nominal[0::2] == pytest.approx([-1e-12] * len(i_edges[0::2]), abs=1e-16)
    assert i_edges[1::2] - nominal[1::2] == pytest.approx([1e-12] * len(i_edges[1::2]), abs=1e-16)
    assert q_edges[:-1] == pytest.approx((i_edges[:-1] + i_edges[1:]) / 2)
    assert len(q_edges) == len(i_edges) and q_edges[-1] > i_edges[-1]
    assert seen["trim"] == 45 and seen["otrim"] == 45


@pytest.mark.parametrize("corner, first", [("ff_cold", 2e-12), ("tt", 3e-12), ("ss_cold", 3e-12),
                                           ("ff_hot", 3e-12)])
def test_loop_takes_the_fine_first_step_at_ff_cold_only(tmp_path, monkeypatch, corner, first):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt rx in out vdd vss\n.ends rx\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": 0.7, "SIGNOFF_FREF": F_REF,
                        "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(name, str(value))
    seen = []
    monkeypatch.setattr(loop, "run", lambda bench, args: seen.append(bench.first_step))
    monkeypatch.setattr(sys, "argv", ["loop.py"])
    loop.main()
    assert seen == [pytest.approx(first)]
