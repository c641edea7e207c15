"""Edge checks of the codes bench: runts, the forwarded I/Q edge order and ck0's phase step at a code change."""
import numpy

import measure

# the forwarded clocks' edges in their one legal order
IQ_ORDER = ("i_rise", "q_rise", "i_fall", "q_fall")


def pulses(t, v, level):
    """Every whole pulse between consecutive crossings of level, as (starts, widths, high) arrays."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = numpy.concatenate([rises, falls])
    rising = numpy.concatenate([numpy.ones(len(rises), bool), numpy.zeros(len(falls), bool)])
    order = numpy.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if numpy.any(rising[1:] == rising[:-1]):
        raise ValueError("crossings do not alternate between rising and falling")
    return times[:-1], numpy.diff(times), rising[:-1]


def period_at(schedule, moment):
    """The period in force at moment; schedule is a list of (time, period) from which each period holds."""
    if not schedule:
        raise ValueError("empty schedule")
    times = [time for time, _ in schedule]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("schedule times must rise")
    if any(period <= 0 for _, period in schedule):
        raise ValueError("a period must be positive")
    index = numpy.searchsorted(times, moment, side="right") - 1
    return schedule[max(index, 0)][1]


def shortest_period(schedule, start, stop):
    """The shortest period in force at any time from start to stop: both codes of a change that it spans."""
    periods = [period_at(schedule, start), period_at(schedule, stop)]
    periods += [period for time, period in schedule if start < time < stop]
    return min(periods)


def runts(starts, widths, schedule, share=0.35, ratio=1):
    """Indices of the pulses narrower than share of the shorter period of the codes around them.

    ratio scales the ring's periods in schedule to the output's own (16 for the forwarded clocks).
    """
    starts = numpy.asarray(starts, dtype=float)
    widths = numpy.asarray(widths, dtype=float)
    if starts.shape != widths.shape:
        raise ValueError("starts and widths differ in length")
    if not 0 < share < 1 or ratio <= 0:
        raise ValueError("share must lie between 0 and 1 and ratio be positive")
    found = []
    for index, (start, width) in enumerate(zip(starts, widths)):
        if width < share * ratio * shortest_period(schedule, start, start + width):
            found.append(index)
    return found


def iq_swaps(i_rises, i_falls, q_rises, q_falls):
    """Forwarded edges out of the order I rise, Q rise, I fall, Q fall; the first edge must be I's rise."""
    edges = [(time, name) for times, name in ((i_rises, "i_rise"), (q_rises, "q_rise"),
                                              (i_falls, "i_fall"), (q_falls, "q_fall"))
             for time in numpy.asarray(times, dtype=float)]
    if not edges:
        raise ValueError("no forwarded edges")
    if any(not numpy.isfinite(time) for time, _ in edges):
        raise ValueError("an edge time is not a number")
    edges.sort()
    swaps = 0 if edges[0][1] == IQ_ORDER[0] else 1
    for (_, before), (_, after) in zip(edges, edges[1:]):
        if after != IQ_ORDER[(IQ_ORDER.index(before) + 1) % len(IQ_ORDER)]:
            swaps += 1
    return swaps


def _line(indices, times):
    slope, offset = numpy.polyfit(indices, times, 1)
    return offset, slope


def phase_step(rises, change, before, settle, after):
    """ck0's phase step at a code change, in seconds, positive when the ring is late after it.

    Lines through the rising crossings in [change - before, change) and [change + settle, change + after) are
    both carried to the change; the step is the gap between them in time at the earlier period. Each window
    needs three crossings or more.
    """
    rises = numpy.asarray(rises, dtype=float)
    if not before > 0 or not 0 <= settle < after:
        raise ValueError("windows must be positive and the settling shorter than the window after")
    if numpy.any(numpy.diff(rises) <= 0) or not numpy.all(numpy.isfinite(rises)):
        raise ValueError("crossing times must rise")
    index = numpy.arange(len(rises))
    early = (rises >= change - before) & (rises < change)
    late = (rises >= change + settle) & (rises < change + after)
    if early.sum() < 3 or late.sum() < 3:
        raise ValueError(f"too few crossings around the change at {change:.4e} s")
    offset_early, period_early = _line(index[early], rises[early])
    offset_late, period_late = _line(index[late], rises[late])
    count_early = (change - offset_early) / period_early
    count_late = (change - offset_late) / period_late
    return (count_early - count_late) * period_early


def ring_phase(rises, moment):
    """The ring's phase at moment as a share of a cycle after its last rising crossing."""
    rises = numpy.asarray(rises, dtype=float)
    before = rises[rises <= moment]
    after = rises[rises > moment]
    if not len(before) or not len(after):
        raise ValueError("moment is not between two crossings")
    return (moment - before[-1]) / (after[0] - before[-1])
