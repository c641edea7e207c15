import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

F_OUT = 4.8e9
F_REF = 3.0e8


def sine(frequency, stop, points=200001, delay=0.0):
    t = numpy.linspace(0, stop, points)
    return t, 0.35 + 0.35 * numpy.sin(2 * math.pi * frequency * (t - delay))


def test_crossings_of_a_sine():
    t, v = sine(1e9, 5e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=1e-15)
    assert falls == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], abs=1e-15)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_sixteen_cycles_a_reference_and_a_slip():
    period = 1 / F_OUT
    ring = numpy.arange(0, 200) * period + 1e-12
    reference = numpy.arange(0, 10) * 16 * period
    assert list(measure.cycles_per_reference(ring, reference)) == [16] * 9
    slipped = numpy.delete(ring, 40)
    counts = measure.cycles_per_reference(slipped, reference)
    assert sorted(set(counts)) == [15, 16]
    with pytest.raises(ValueError):
        measure.cycles_per_reference(ring, [0.0])


def test_phase_offset_sign():
    centres = numpy.arange(1, 9) * 8 / F_OUT
    late = centres + 5e-12
    early = centres - 7e-12
    ring = numpy.sort(numpy.concatenate([late, late + 1 / F_OUT]))
    assert measure.phase_offsets(ring, centres) == pytest.approx([5e-12] * 8)
    ring = numpy.sort(numpy.concatenate([early, early + 1 / F_OUT]))
    assert measure.phase_offsets(ring, centres) == pytest.approx([-7e-12] * 8)
    with pytest.raises(ValueError):
        measure.phase_offsets([], centres)


def test_pulse_centres():
    t = numpy.array([0, 10, 11, 20, 21, 30, 31, 40]) * 1e-12
    v = numpy.array([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    assert measure.pulse_centres(t, v, 0.35) == pytest.approx([15.5e-12])


def tones(inj_ratio, half_ratio, upper):
    cycles = 8
    stop = cycles / F_REF
    t = numpy.linspace(0, stop, 400001)
    side = 1 if upper else -1
    v = (numpy.sin(2 * math.pi * F_OUT * t)
         + inj_ratio * numpy.sin(2 * math.pi * (F_OUT + side * 2 * F_REF) * t)
         + half_ratio * numpy.sin(2 * math.pi * (F_OUT - side * F_REF) * t))
    return t, v, cycles


def test_sidebands_known_levels():
    t, v, cycles = tones(0.01, 0.001, upper=True)
    inj, half = measure.sidebands(t, v, 0.0, F_REF, cycles, F_OUT)
    assert inj == pytest.approx(-40.0, abs=0.05)
    assert half == pytest.approx(-60.0, abs=0.05)
    t, v, cycles = tones(0.02, 0.004, upper=False)
    inj, half = measure.sidebands(t, v, 0.0, F_REF, cycles, F_OUT)
    assert inj == pytest.approx(20 * math.log10(0.02), abs=0.05)
    assert half == pytest.approx(20 * math.log10(0.004), abs=0.05)


def test_sidebands_reject_a_window_outside_the_run():
    t, v, cycles = tones(0.01, 0.0, upper=True)
    with pytest.raises(ValueError):
        measure.sidebands(t, v, 1e-9, F_REF, cycles, F_OUT)


def test_mean_power_sign_and_size():
    t = numpy.linspace(0, 10e-9, 101)
    current = numpy.full_like(t, -1e-3)
    assert measure.mean_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3)
    current[t > 5e-9] = -3e-3
    assert measure.mean_power(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3)
    assert measure.mean_power(t, current, 0.7, 3e-9, 7e-9) == pytest.approx(1.4e-3, rel=0.02)
    with pytest.raises(ValueError):
        measure.mean_power(t, current, 0.7, 5e-9, 11e-9)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([-3e-12, 2e-12]) == -3e-12
    assert measure.worst([2e-12, -3e-12]) == -3e-12
    assert measure.worst([3e-12, -2e-12]) == 3e-12
    assert measure.worst([-2e-12, 3e-12]) == 3e-12
    with pytest.raises(ValueError):
        measure.worst([])


def test_three_sigma():
    assert measure.three_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(3 * math.sqrt(4 / 3))
    with pytest.raises(ValueError):
        measure.three_sigma([1.0])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(p0) v(inj)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    data = measure.read_wrdata(good, ["time", "v(inj)"])
    assert list(data["v(inj)"]) == [0.2, 0.4]
    with pytest.raises(ValueError):
        measure.read_wrdata(good, ["v(p4)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(p0)\n 0 0.1 0.5\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled, ["time"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty, ["time"])
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.dat", ["time"])
