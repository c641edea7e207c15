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
