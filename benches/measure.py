"""Loop measurements on simulated waveforms: crossings, cycle counts, phase error, spurs and power."""
import math

import numpy


def _checked(t, v):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("a waveform needs matching time and value vectors of two points or more")
    if not numpy.all(numpy.isfinite(t)) or not numpy.all(numpy.isfinite(v)):
        raise ValueError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(t) < 0):
        raise ValueError("waveform time runs backwards")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t, v = _checked(t, v)
    above = v >= level
    step = above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1]
    index = numpy.nonzero(step)[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def cycles_per_reference(ring_rises, reference_rises):
    """Ring rising crossings in each interval between consecutive reference rising edges."""
    ring_rises = numpy.asarray(ring_rises, dtype=float)
    reference_rises = numpy.asarray(reference_rises, dtype=float)
    if len(reference_rises) < 2:
        raise ValueError("need two reference edges or more")
    return numpy.histogram(ring_rises, bins=reference_rises)[0]


def phase_offsets(ring_rises, centres):
    """Offset of the ring's nearest rising crossing from each injection centre; positive when the ring is late."""
    ring_rises = numpy.asarray(ring_rises, dtype=float)
    centres = numpy.asarray(centres, dtype=float)
    if len(ring_rises) == 0 or len(centres) == 0:
        raise ValueError("no ring crossing or no injection to compare")
    nearest = numpy.abs(ring_rises[None, :] - centres[:, None]).argmin(axis=1)
    return ring_rises[nearest] - centres


def pulse_centres(t, v, level):
    """Middle of each whole pulse above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            centres.append(0.5 * (rise + later[0]))
    return numpy.array(centres)


def sidebands(t, v, start, f_ref, cycles, f_out):
    """Carrier and the larger sideband at f_out ± 2 f_ref and at f_out ± f_ref, over whole reference cycles.

    Returns (inj_dbc, half_dbc). The window holds exactly `cycles` reference periods, so every tone of interest
    falls on a bin and a rectangular window leaks nothing.
    """
    t, v = _checked(t, v)
    stop = start + cycles / f_ref
    if start < t[0] or stop > t[-1]:
        raise ValueError("the spur window is not inside the waveform")
    points = int(cycles * round(f_out / f_ref) * 64)
    grid = start + numpy.arange(points) * (stop - start) / points
    spectrum = numpy.abs(numpy.fft.rfft(numpy.interp(grid, t, v) - numpy.mean(numpy.interp(grid, t, v))))
    bin_width = 1.0 / (stop - start)

    def tone(frequency):
        return spectrum[int(round(frequency / bin_width))]

    carrier = tone(f_out)
    if carrier <= 0:
        raise ValueError("no carrier in the spur window")
    inj = max(tone(f_out - 2 * f_ref), tone(f_out + 2 * f_ref))
    half = max(tone(f_out - f_ref), tone(f_out + f_ref))
    floor = carrier * 1e-12
    return 20 * math.log10(max(inj, floor) / carrier), 20 * math.log10(max(half, floor) / carrier)


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice's source current is negative when it delivers."""
    t, current = _checked(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the power window is not inside the waveform")
    grid = numpy.linspace(start, stop, 20001)
    return -vdd * numpy.trapezoid(numpy.interp(grid, t, current), grid) / (stop - start)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick a worst from")
    return max(values, key=abs)


def three_sigma(values):
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    return 3 * float(numpy.std(values, ddof=1))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        body = handle.read()
    if not header or not body.strip():
        raise ValueError(f"{path} holds no data")
    rows = numpy.loadtxt(body.splitlines(), ndmin=2)
    if rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    found = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
