"""Arithmetic of the model bench: kick responses, the ring's phase noise, the linearised tracking loop, jitter."""
import math

import numpy

NODES = 8


class BudgetFailed(Exception):
    pass


def _vector(values, name):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values):
        raise BudgetFailed(f"{name} must be a non-empty vector")
    if not numpy.all(numpy.isfinite(values)):
        raise BudgetFailed(f"{name} holds a value that is not a number")
    return values


def step_fit(crossings, events, before, after):
    """Period, start and the lasting shift of every event from the crossings of a free-running oscillator.

    The crossings are modelled as t0 + n T plus the sum of the shifts of the events before them. Crossings from
    `before` ahead of an event to `after` behind it are left out, since the event's own transient moves them.
    Returns (t0, period, shifts, phases), with each event's phase in periods after the last undisturbed crossing,
    in [0, 1).
    """
    crossings = _vector(crossings, "crossings")
    events = _vector(events, "events")
    if numpy.any(numpy.diff(crossings) <= 0) or numpy.any(numpy.diff(events) <= 0):
        raise BudgetFailed("crossings and events must rise")
    keep = numpy.ones(len(crossings), dtype=bool)
    for event in events:
        keep &= ~((crossings > event - before) & (crossings < event + after))
    crossings = crossings[keep]
    if numpy.sum(crossings < events[0]) < 3:
        raise BudgetFailed("fewer than three crossings before the first event")
    spans = numpy.searchsorted(crossings, numpy.append(events, numpy.inf))
    if numpy.any(numpy.diff(spans) < 1):
        raise BudgetFailed("an event has no undisturbed crossing before the next one")
    rough = numpy.median(numpy.diff(crossings[crossings < events[0]]))
    steps = numpy.diff(crossings) / rough
    # a lasting shift is taken within half a period, which is all that crossings can tell
    if numpy.any(numpy.rint(steps) < 1):
        raise BudgetFailed("two crossings fall within half a period")
    count = numpy.concatenate([[0.0], numpy.cumsum(numpy.rint(steps))])

    columns = [numpy.ones(len(crossings)), count] + [(crossings > event).astype(float) for event in events]
    matrix = numpy.array(columns).T
    solution = numpy.linalg.lstsq(matrix, crossings, rcond=None)[0]
    start, period, shifts = solution[0], solution[1], solution[2:]
    phases = []
    for index, event in enumerate(events):
        offset = start + shifts[:index].sum()
        phases.append(((event - offset) / period) % 1.0)
    return start, period, shifts, numpy.array(phases)


def periodic(phases, values, grid):
    """Linear interpolation of a function of phase (in periods) on another phase grid, wrapping at 1."""
    phases = _vector(phases, "phases") % 1.0
    values = _vector(values, "values")
    if len(phases) != len(values) or len(phases) < 4:
        raise BudgetFailed("a phase curve needs four points or more, one value each")
    order = numpy.argsort(phases)
    return numpy.interp(numpy.asarray(grid, dtype=float) % 1.0, phases[order], values[order], period=1.0)


def correction(phases, shifts, period):
    """The injection's correction c(e) from isolated injections into a free-running ring.

    An injection whose centre falls a phase p after the ring's rising crossing meets a ring that is early by
    p T (e = -p T, wrapped to half a period), and c(e) is the lasting shift it takes off the ring's lateness:
    e after = e - c(e). Returns (e, c) sorted by e.
    """
    phases = _vector(phases, "phases")
    shifts = _vector(shifts, "shifts")
    if len(phases) != len(shifts):
        raise BudgetFailed("one shift for each injection phase")
    error = -(((phases + 0.5) % 1.0) - 0.5) * period
    order = numpy.argsort(error)
    return error[order], -shifts[order]


def zero_crossing(error, corr, centre, half_width):
    """The stable zero of c(e) nearest centre, where c turns from negative to positive, and the slope there
    (beta), from the two points that straddle it. Errors are taken as given, so the caller wraps them."""
    error = _vector(error, "error")
    corr = _vector(corr, "correction")
    order = numpy.argsort(error)
    error, corr = error[order], corr[order]
    found = []
    for k in range(len(error) - 1):
        if corr[k] < 0 <= corr[k + 1] and error[k + 1] > error[k]:
            zero = error[k] - corr[k] * (error[k + 1] - error[k]) / (corr[k + 1] - corr[k])
            if abs(zero - centre) <= half_width:
                found.append((abs(zero - centre), zero, (corr[k + 1] - corr[k]) / (error[k + 1] - error[k])))
    if not found:
        raise BudgetFailed(f"the correction has no stable zero within {half_width:.3g} s of {centre:.3g} s")
    _, zero, slope = min(found)
    return float(zero), float(slope)


def locking_range(error, corr, zero, period, ratio):
    """One-sided locking ranges as shares of f_out: the largest correction either way within a quarter period of
    the stable zero, against ratio periods of detuning per injection. Returns (ring slow, ring fast)."""
    near = numpy.abs(numpy.asarray(error) - zero) <= period / 4
    corr = numpy.asarray(corr)
    if numpy.sum(near & (numpy.asarray(error) > zero)) < 2 or numpy.sum(near & (numpy.asarray(error) < zero)) < 2:
        raise BudgetFailed("too few correction points on one side of the stable zero")
    slow = float(numpy.max(corr[near]))
    fast = float(-numpy.min(corr[near]))
    if slow <= 0 or fast <= 0:
        raise BudgetFailed("the correction does not pull both ways around the stable zero")
    return slow / (ratio * period), fast / (ratio * period)


def flicker_white(frequency, psd, corner_low=1e9, corner_high=2e10):
    """Split a noise density into A/f + B: B is the mean over [corner_low, corner_high], A from the points
    below corner_low by least squares on (psd - B) f."""
    frequency = _vector(frequency, "frequency")
    psd = _vector(psd, "psd")
    if len(frequency) != len(psd) or numpy.any(psd < 0):
        raise BudgetFailed("a noise density needs one value of zero or more at each frequency")
    high = (frequency >= corner_low) & (frequency <= corner_high)
    low = frequency < corner_low / 10
    if not numpy.any(high) or numpy.sum(low) < 2:
        raise BudgetFailed("the noise sweep does not reach both the flicker and the white region")
    white = float(numpy.mean(psd[high]))
    flicker = float(max(numpy.mean((psd[low] - white) * frequency[low]), 0.0))
    return flicker, white


def ring_spectrum(frequency, isf, flicker, white, nodes=NODES):
    """One-sided timing noise density (s^2/Hz) of the free-running ring from one node's ISF and noise.

    isf (s/C), flicker (A^2, as A/f) and white (A^2/Hz) are sampled on one uniform phase grid over a period.
    White noise adds the cycle's mean of isf^2 white; flicker, slow against the period, adds the square of the
    cycle's mean of isf sqrt(flicker). Every node of the ring is taken alike, shifted in phase.
    Returns (white part, flicker part).
    """
    frequency = _vector(frequency, "frequency")
    isf = _vector(isf, "isf")
    flicker = _vector(flicker, "flicker")
    white = _vector(white, "white")
    if not len(isf) == len(flicker) == len(white):
        raise BudgetFailed("isf and noise must share one phase grid")
    omega2 = (2 * math.pi * frequency) ** 2
    white_part = nodes * float(numpy.mean(isf ** 2 * white)) / omega2
    flicker_part = nodes * float(numpy.mean(isf * numpy.sqrt(flicker))) ** 2 / frequency / omega2
    return white_part, flicker_part


def frequency_noise(frequency, fractional_psd):
    """Timing noise density of an oscillator from its fractional frequency noise density y (1/Hz)."""
    frequency = _vector(frequency, "frequency")
    return numpy.asarray(fractional_psd, dtype=float) / (2 * math.pi * frequency) ** 2


def sigma_delta(frequency, rate):
    """One-sided code noise density (LSB^2/Hz) of a first-order sigma-delta at rate, quantising to one LSB."""
    frequency = _vector(frequency, "frequency")
    return (1 / 12) * (2 / rate) * (2 * numpy.sin(math.pi * frequency / rate)) ** 2


def sampled_white(variance, rate, frequency):
    """One-sided density of a white sequence of the given variance at rate."""
    frequency = _vector(frequency, "frequency")
    return numpy.full(len(frequency), 2 * variance / rate)


def loop(frequency, rate, beta, gain, delay):
    """Transfers of the injection-locked ring with its tracking loop, per injection at rate.

    e = x_out - x_inj; each injection takes beta e off, and the tracking adds gain/(1 - z^-1) z^-delay of e to
    the period sum (gain = K_bb step N dT/dLSB). Returns (ring, reference, tracking): the free-running ring's
    timing to the output, injection timing to the output, and the tracking path's own closed loop L/(1 + L)
    with L = C(z)/(z - 1 + beta).
    """
    frequency = _vector(frequency, "frequency")
    if not 0 < beta < 2:
        raise BudgetFailed(f"beta {beta} is outside (0, 2)")
    if gain < 0 or delay < 0:
        raise BudgetFailed("the tracking gain and delay must be zero or more")
    z = numpy.exp(2j * math.pi * frequency / rate)
    control = gain * z ** (-delay) / (1 - 1 / z)
    denominator = z - 1 + beta + control
    ring = (z - 1) / denominator
    reference = (beta + control) / denominator
    tracking = control / denominator
    return ring, reference, tracking


def bandwidth(frequency, response):
    """-3 dB bandwidth and peaking (dB, zero or more) of a low-pass closed loop sampled on a rising grid."""
    frequency = _vector(frequency, "frequency")
    magnitude = numpy.abs(numpy.asarray(response))
    if len(magnitude) != len(frequency) or numpy.any(numpy.diff(frequency) <= 0):
        raise BudgetFailed("a response needs one value at each of rising frequencies")
    if abs(magnitude[0] - 1) > 0.05:
        raise BudgetFailed("the response does not start near 1, so it is not a closed low-pass loop")
    below = numpy.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise BudgetFailed("the response does not fall through -3 dB inside the grid")
    k = below[0]
    low, high = math.log(frequency[k - 1]), math.log(frequency[k])
    share = (magnitude[k - 1] - 1 / math.sqrt(2)) / (magnitude[k - 1] - magnitude[k])
    return math.exp(low + share * (high - low)), max(0.0, 20 * math.log10(float(magnitude.max())))


def integrate(frequency, psd, low, high):
    """rms of a one-sided density over [low, high], integrated piecewise as a power law between points."""
    frequency = _vector(frequency, "frequency")
    psd = _vector(psd, "psd")
    if len(frequency) != len(psd) or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(psd < 0):
        raise BudgetFailed("a density needs one value of zero or more at each of rising frequencies")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise BudgetFailed("the integration band is not inside the density's grid")
    grid = numpy.geomspace(low, high, 2000)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(psd, 1e-300))))
    total = 0.0
    for k in range(len(grid) - 1):
        f1, f2, s1, s2 = grid[k], grid[k + 1], values[k], values[k + 1]
        if s1 <= 0 or s2 <= 0:
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def bang_bang_gain(sigma):
    if not sigma > 0:
        raise BudgetFailed("the bang-bang gain needs an rms error above zero")
    return math.sqrt(2 / math.pi) / sigma
