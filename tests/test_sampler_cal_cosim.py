import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import sampler_cal_cosim as cosim  # noqa: E402

VDD = 0.7


def square(t, start, stop):
    return numpy.where((t >= start) & (t < stop), VDD, 0.0)


def run(code, cal_windows=((20e-9, 60e-9),), stop=70e-9, wrong_before=None):
    """Saved waves of a calibration that ends on CODE; bits read some other code until cal's last fall."""
    t = numpy.linspace(0.0, stop, 7001)
    cal = sum(square(t, start, end) for start, end in cal_windows)
    last_fall = cal_windows[-1][1]
    bits = []
    for bit in range(cosim.OTRIM_BITS):
        final = VDD * ((code >> bit) & 1)
        before = VDD * (((wrong_before if wrong_before is not None else code) >> bit) & 1)
        bits.append(numpy.where(t < last_fall, before, final))
    return t, cal, bits


def test_code_after_cal_falls():
    t, cal, bits = run(37)
    assert cosim.calibrated_code(t, cal, bits, VDD) == (1, 37)


def test_the_last_attempt_counts():
    t, cal, bits = run(5, cal_windows=((5e-9, 15e-9), (25e-9, 40e-9)), wrong_before=63)
    assert cosim.calibrated_code(t, cal, bits, VDD) == (2, 5)


@pytest.mark.parametrize("change", ["never", "still_high", "short_run", "mid_level", "missing_bit"])
def test_garbled_runs_fail(change):
    t, cal, bits = run(37)
    if change == "never":
        cal = numpy.zeros_like(t)
    elif change == "still_high":
        cal = square(t, 20e-9, 1.0)
    elif change == "short_run":
        t, cal, bits = run(37, stop=60.5e-9)
    elif change == "mid_level":
        bits[3] = numpy.full_like(t, VDD / 2)
    else:
        bits[2] = bits[2][:-10]
    with pytest.raises(ValueError):
        cosim.calibrated_code(t, cal, bits, VDD)


def test_level_at_pulses():
    t = numpy.linspace(0.0, 20e-9, 20001)
    inj = sum(square(t, start, start + 50e-12) for start in numpy.arange(1e-9, 19e-9, 1e-9))
    p0 = 0.3 + 0.01 * numpy.sin(2 * numpy.pi * t / 2e-9 - numpy.pi / 2)
    mean, spread, pulses = cosim.level_at_pulses(t, p0, inj, VDD, 4e-9, 12e-9)
    assert pulses == 8
    assert mean == pytest.approx(0.3, abs=2e-3)
    assert spread == pytest.approx(0.01, rel=0.1)
    with pytest.raises(ValueError):
        cosim.level_at_pulses(t, p0, inj, VDD, 30e-9, 40e-9)
