import math
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import tile  # noqa: E402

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


def swept_ring(beta, zero, period=PERIOD, first=1.0e-9, start_phase=4e-12, high=0.03, low=-0.11, steps=12):
    """Centres and the ring's rising crossings of an ideal ring that each injection pulls beta of the way from its
    phase towards zero."""
    centres, _ = loop.chirp(first, period, high, low, steps)
    rises, phase = [], start_phase
    crossing = first + start_phase
    rises += list(crossing - period * numpy.arange(6, 0, -1))
    befores = []
    for index, centre in enumerate(centres):
        phase = crossing - centre
        befores.append(phase)
        crossing -= beta * (phase - zero)
        nxt = centres[index + 1] if index + 1 < len(centres) else centre + 9 * period
        while crossing < nxt - period / 2:
            rises.append(crossing)
            crossing += period
    return centres, numpy.array(sorted(rises)), numpy.array(befores)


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
             "resolves": numpy.full(len(before), numpy.nan), "used": len(before)}
    fit = loop.tile_fit(sweep, 289, 1.69e6, 4.8e9)
    assert fit["beta"] == pytest.approx(1.0) and fit["free_hz"] == pytest.approx(1 / 208e-12)
    assert -4e-12 > fit["detuning"] > -11e-12 and fit["zero"] == pytest.approx(11e-12)
    # eight periods at the balance code are a detuning longer than eight of 16 f_ref
    period = 1 / (1 / 208e-12 + (fit["balance_code"] - 289) * 1.69e6)
    assert 8 * (period - 1 / 4.8e9) == pytest.approx(fit["detuning"], rel=1e-3)
    with pytest.raises(loop.SimulationFailed):
        loop.tile_fit({**sweep, "used": 3}, 289, 1.69e6, 4.8e9)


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


def test_core_deck_runs_again_at_1_ps_only_on_a_timestep_stop(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt pulsegen x en ictl b0 b1 b2 inj smp stb vdd vss\n.ends pulsegen\n"
                                          ".subckt sampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 "
                                          "vdd vss\n.ends sampler\n")
    core = tile.Tile(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, F_REF)
    runs = []

    def spice(name, body, method="trap"):
        runs.append([line for line in body.splitlines() if line.startswith(".tran")][0].split()[1])
        if len(runs) == 1:
            raise tile.SimulationFailed(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-10")
        (tmp_path / f"{name}.dat").write_text("time v(p0)\n0 0\n1e-9 0.7\n")

    core.spice = spice
    data = core.core_deck(17, 289, 1, 4, 5, 30, [1e-9], [0.8e-9], 2e-9, "balance", ["v(p0)"])
    assert runs == ["2.000e-12", "1.000e-12"] and list(data["v(p0)"]) == [0.0, 0.7]

    def broken(name, body, method="trap"):
        raise tile.SimulationFailed(f"{name}: exit 1")

    core.spice = broken
    with pytest.raises(tile.SimulationFailed):
        core.core_deck(17, 289, 1, 4, 5, 30, [1e-9], [0.8e-9], 2e-9, "balance", ["v(p0)"])
