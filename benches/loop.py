#!/usr/bin/env python3
"""loop bench: presets and mismatch seeds, the settling run on the tile model, then the transistor window.

Runs under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_FREF)
or by hand through benches/ngrun's folder layout. Writes only in SIGNOFF_DIR and exits non-zero when a
simulation fails.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import signal
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import tile_model  # noqa: E402
from sampler_offset import TAU_PS  # noqa: E402
from tile import (CODE_BITS, FINE_CORNERS, FINE_STEP, MAX_STEP, RATIO, ROOT, TILE, TRIM_MID,  # noqa: E402
                  SimulationFailed, Tile, behavioural, waves)

SEEDS = range(1, 33)
# Runs side by side within one point: the sampler seeds' workers, and beside them the I-path decks of eight seeds.
# Each is one single-threaded ngspice run in its own folder or under its own name; the counts fix which decks run,
# and the results do not depend on them.
SAMPLER_WORKERS = 3
ISKEW_WORKERS = 2
UPSTREAM_SKEW = 2e-12
SETTLED_PS = 1.0
FRAC_BITS = 10

# settling run on the model: preset 10 LSB off, as a search can leave it
SETTLE_START_LSB = 10
SETTLE_WINDOW = 256
SETTLE_MIN_CYCLES = 4000
SETTLE_MAX_CYCLES = 100000
# balance run: the reference path and core of the tile at the preset code with reference edges whose spacing
# sweeps the detuning an injection from BALANCE_HIGH to BALANCE_LOW ring periods, one step an injection, after a
# first one that locks. The sweep ran to -0.18 in 15 steps of 0.015 until run L, whose fits (beta, turns, nulls)
# at all seven points came out the same from the first 13 of its 17 injections; the last ones had slipped at five
# points. It keeps 15, which still reach a turn at -17 ps at 3.2 GHz, as an earlier seed pair needed.
# The sweep is laid on the core's own free-running frequency, from a run of the core without reference edges
# (FREE_RUN_FROM on, FREE_RUN_PERIODS periods). The preset's line stood in for it until the ss_cold, 200 MHz point,
# where the core ran 0.45 % faster than the line (311.1 against 312.5 ps), which cut the sweep's late end to
# 0.003 periods and left both turns about 1 and 2 ps late of where it ended. The late end starts at 0.045 periods
# rather than 0.03: at ss_cold, 300 MHz the falling turn lies 6.2 ps late of zero correction, which 0.03 periods
# of the core's own period passes by less than 1 ps.
INJECTION_RATIO = RATIO // 2
BALANCE_HIGH = 0.045
BALANCE_LOW = -0.15
BALANCE_STEPS = 14
BALANCE_FIRST = 1.0e-9
FREE_RUN_FROM = 2.0e-9
FREE_RUN_PERIODS = 8
# ring crossings that place the ring's phase between injections: from the second to the sixth period after one,
# clear of the short's disturbance and a whole turn of the divider's four-period pattern
FREE_SKIP = 2
FREE_SPAN = 5
BALANCE_SAVES = ["v(p0)", "v(inj)", "v(dec)", "v(pol)", "v(xsampler.strobe)", "v(xsampler.d_op)",
                 "v(xsampler.d_om)"]
BALANCE_USED = 6
# injections nearest the turn that the local correction fit takes, and of each kind in the balance run's fit
BALANCE_LOCAL = 5
BALANCE_KIND_LOCAL = 4

# transistor window: ten reference cycles in the acquisition gear at one LSB a decision, starting 5 LSB off; the
# logic goes to the tracking gear on the edge after the window, so the phase step meets the gear the model takes
# it in
WINDOW_CYCLES = 10
WINDOW_WALK = 5
WINDOW_SHIFT = 10
# The window's own fit of the correction per injection must come within this share of the balance run's beta.
WINDOW_BETA_SHARE = 0.3
SPUR_CYCLES = 6
# A reference phase step after the window: both references STEP_PS late from the injection on I falling in the
# cycle after the tenth, and the ring's response over STEP_INJECTIONS injections against the model's. The window's
# acquisition gear walks the code 2 LSB a cycle, which the response takes out as a line, and later injections would
# hold the tracking's reply to the step as well.
STEP_PS = 10.0
STEP_CYCLES = 2
STEP_INJECTIONS = 4
# The logic's outputs are low at the operating point, so bias and DAC settle for about 3.5 ns before the ring
# runs within 0.1 % of its code's frequency; the first reference edge comes after that.
START_DELAY = 4.0e-9
START_SPAN = 0.4e-9
WHOLE_SAVES = ["v(ck_ref)", "v(xtile.p0)", "v(xtile.inj)", "v(xtile.smp)", "v(ck0)", "v(pol)", "v(dec)", "v(inj_en)",
               "i(vdd)", "v(ref_i_pad)", "v(ref_q_pad)", "v(xtile.x)", "v(dither)"] \
    + [f"v(code{bit})" for bit in range(9)]


class Bench(Tile):
    # A held window starts in the tracking gear with freeze on, so its level stays put while the dither runs.
    held = False

    def start_sampler_offsets(self):
        """Start the sampler's own offset bench on every seed, in SAMPLER_WORKERS runs side by side; its output
        goes to sampler_offset.log, and sampler_offsets() waits for it."""
        script = ROOT / "benches/sampler_offset.py"
        if not script.exists():
            raise SimulationFailed("benches/sampler_offset.py is missing")
        command = [sys.executable, str(script), "--cells", str(self.netlist), "--header", str(self.header),
                   "--corner", os.environ.get("SIGNOFF_CORNER", "tt"), "--fring", str(self.fout),
                   "--out", str(self.folder / "sampler"), "--seeds", f"{SEEDS[0]}-{SEEDS[-1]}",
                   "--workers", str(SAMPLER_WORKERS)]
        log = open(self.folder / "sampler_offset.log", "w")
        with log:
            return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True, start_new_session=True)

    def sampler_offsets(self, process):
        """Each seed's sampler null in seconds after its offset calibration, from the run that
        start_sampler_offsets() began; each seed's calibrated otrim goes to self.otrim for the transistor window."""
        returncode = process.wait()
        output = (self.folder / "sampler_offset.log").read_text()
        if returncode != 0:
            last = output.strip().splitlines()[-1:] or ["no output"]
            raise SimulationFailed(f"sampler offset run failed: {last[0]}")
        offsets, self.otrim = {}, {}
        for line in output.splitlines():
            match = re.match(r"\s*seed(\d+)_null_ps\s*=\s*([-+0-9.eE]+)", line)
            if match:
                offsets[int(match.group(1))] = float(match.group(2)) * 1e-12
            match = re.match(r"\s*seed(\d+)_otrim\s*=\s*(\d+)\s*$", line)
            if match:
                self.otrim[int(match.group(1))] = int(match.group(2))
        if set(offsets) != set(SEEDS) or set(self.otrim) != set(SEEDS):
            raise SimulationFailed("sampler offset run gave no null or no otrim for some seeds")
        return offsets



    def balance_run(self, band, code, gain, free_hz, first_crossing, rx_seed, sampler_seed, trim, rise_late,
                    name="balance"):
        """The tile's reference path and core (Tile.core_deck) at a held code and trim, with reference edges whose
        spacing sweeps the detuning.

        free_hz and first_crossing predict the free-running ring's rising crossings of p0 (from the preset's run
        at a nearby code); the first injection is placed on the one nearest BALANCE_FIRST, and each later one
        INJECTION_RATIO ring periods after it less a detuning from chirp(). The injections alternate between I
        rising and I falling as in the whole deck, I's rising edges rise_late late of the falling ones and Q's
        edges half way between. Returns the sweep's figures.
        """
        period = 1.0 / free_hz
        delay = self.pulse_delay.get((rx_seed, TRIM_MID))
        if delay is None:
            raise SimulationFailed(f"no pulse generator delay for I path seed {rx_seed}")
        # The first injection must meet the ring near a rising crossing of p0, or it locks the ring the other way
        # round; the receivers and XOR take about as long as the pulse generator (112 and 116 ps at tt).
        path_delay = self.reference_delay(rx_seed, trim, f"{name}_path")
        crossing = first_crossing + round((BALANCE_FIRST - first_crossing) / period) * period
        centres, _ = chirp(crossing, period, BALANCE_HIGH, BALANCE_LOW, BALANCE_STEPS)
        nominal = centres - delay - path_delay
        i_edges = nominal + numpy.where(numpy.arange(len(nominal)) % 2 == 0, rise_late / 2, -rise_late / 2)
        # Q half way between I's edges, later by q_late
        q_edges = numpy.append((i_edges[:-1] + i_edges[1:]) / 2, i_edges[-1] + (i_edges[-1] - i_edges[-2]) / 2) \
            + self.q_late
        stop = centres[-1] + (FREE_SKIP + FREE_SPAN + 0.5) * period
        data = self.core_deck(band, code, gain, rx_seed, trim, sampler_seed, self.otrim[sampler_seed], i_edges,
                              q_edges, stop, name, BALANCE_SAVES)
        return {**read_balance(data, self.vdd, period, nominal), "path_delay": path_delay}

    def free_running(self, band, code, gain, rx_seed, trim, sampler_seed, name="balance_free"):
        """The balance run's core without reference edges: its free-running frequency from a line through p0's
        rising crossings from FREE_RUN_FROM on, and its rising crossing nearest BALANCE_FIRST.

        The oscillator deck reads four periods from its second rise, while ictl still settles, and lacks the
        pulse generator's replica on ictl, so the preset's line can miss the core's frequency by more than the
        sweep's late end.
        """
        period = 1.0 / self.fout
        stop = FREE_RUN_FROM + (FREE_RUN_PERIODS + 1.5) * period
        # both references rise together after the run, so x stays low
        idle = [2.0 * stop]
        data = self.core_deck(band, code, gain, rx_seed, trim, sampler_seed, self.otrim[sampler_seed], idle, idle,
                              stop, name, ["v(p0)", "v(inj)"])
        return free_running_line(data, self.vdd, period)

    # ---- the whole transistor deck

    def whole(self, band, level, lsb_hz, trim, rx_seed, sampler_seed, delay, stop, inject, name, rise_late=0.0,
              step=None):
        """The assembly with the logic restored in INJECT at the given codes, references from delay on.

        The ring starts from its held levels as the bias comes up, so the run needs no reset, search or polarity
        cycles. step = (moment, shift) moves every reference edge after moment by shift.
        """
        step_at, shift = step or (stop, 0.0)
        code = int(numpy.floor(level))
        presets = {"band": band, "code": code, "frac": int((level - code) * (1 << FRAC_BITS)), "gain": 1,
                   "trim": trim, "slip_step": max(1, round(0.01 * self.fout / lsb_hz)), "settle_cycles": 1,
                   "acq_cycles": 0 if self.held else WINDOW_CYCLES, "acq_shift": WINDOW_SHIFT, "track_shift": 5,
                   "servo": 1, "freeze": int(self.held), "restore": 1, "restore_inj": int(inject)}
        (self.folder / "preset.txt").write_text("".join(f"{key} {value}\n" for key, value in presets.items()))
        self.compile_logic()
        (self.folder / "tile.sp").write_text(self.assembly(rx_seed, sampler_seed))
        step = min(0.02 / self.fout, MAX_STEP)
        saves = " ".join(WHOLE_SAVES)
        deck = f"""
.include {self.netlist}
.include tile.sp
.include {ROOT / "benches/cosim.inc"}
Vdd vdd 0 {self.vdd}
Vdd_load vdd_load 0 {self.vdd}
{self.references(delay, step_at, shift, stop, rise_late)}
Vrst rst_n 0 {self.vdd}
{self.sources({"cal": 0, "park": 0, **self.bits("otrim", self.otrim[sampler_seed], 6)})}
{TILE}
{self.ring_ic("xtile.")}
.save {saves}
.tran {step:.3e} {stop:.6e}
{waves(name, saves)}
"""
        self.spice_stepped(name, deck, step)
        return measure.read_wrdata(self.folder / f"{name}.dat", ["time"] + WHOLE_SAVES)

    def references(self, delay, step_at, shift, stop, rise_late=0.0):
        """The sources of ref_i and ref_q, Q a quarter period plus q_late behind I."""
        q_delay = delay + 0.25 / self.fref + self.q_late
        return "\n".join([self.reference("ref_i", delay, step_at, shift, stop, rise_late),
                          self.reference("ref_q", q_delay, step_at, shift, stop)])

    def aligned_delay(self, data, delay, offset):
        """Reference delay that puts the first pulse centre offset ahead of a p0 rising crossing.

        data is a run with injection off and references from delay on. Nothing reaches the ring before the first
        injection, so moving the references moves the first centre and leaves the ring's crossings where they were.
        """
        half = self.vdd / 2
        t = data["time"]
        centres = measure.crossings(t, data["v(xtile.smp)"], half, "rise")
        centres = centres[centres > delay]
        rises = measure.crossings(t, data["v(xtile.p0)"], half, "rise")
        if not len(centres) or len(rises) < 3:
            raise SimulationFailed("start run: no pulse centre or too few ring crossings")
        period = rises[-1] - rises[-2]
        # extend the crossings a few periods past the run at the last period
        ahead = rises[-1] + period * numpy.arange(1, 4)
        crossings = numpy.concatenate([rises, ahead])
        target = crossings[numpy.abs(crossings - offset - centres[0]).argmin()] - offset
        return delay + target - centres[0]

    def window(self, data, balance_beta):
        """Lock and figures over the run's reference cycles; spurs, phase and power over the last ones."""
        half = self.vdd / 2
        t = data["time"]
        reference = measure.crossings(t, data["v(ck_ref)"], half, "rise")
        if len(reference) < WINDOW_CYCLES + 1:
            raise SimulationFailed("the run holds too few reference cycles")
        edges = reference[:WINDOW_CYCLES + 1]
        ring = measure.crossings(t, data["v(xtile.p0)"], half, "rise")
        # The ring's cycles are counted on the buffered output: while the short holds p0 at mid-supply, p0 itself
        # can cross vdd/2 twice in one pulse (tt, 200 MHz, first injection).
        counts = measure.cycles_per_reference(measure.crossings(t, data["v(ck0)"], half, "rise"), edges)
        rise_reads, fall_reads = self.decisions(t, data["v(dec)"], edges)
        pols = self.decisions(t, data["v(pol)"], edges)
        codes = sum((numpy.interp(edges[1:], t, data[f"v(code{bit})"]) > half) * (1 << bit)
                    for bit in range(CODE_BITS))
        centres = measure.pulse_centres(t, data["v(xtile.inj)"], half)
        period = 1.0 / self.fout
        try:
            figures = window_rule(ring, centres, edges, counts, rise_reads, fall_reads, pols, codes, period,
                                  balance_beta)
        except ValueError as error:
            raise SimulationFailed(f"window's correction from the free-running ring: {error}") from None

        # The crossing nearest each centre lies inside the short, and where beta is near 1 the short holds it
        # whatever the code (tt, 200 MHz in run L: 4.1 to 4.8 ps early over codes 317 to 326), so it stays a note.
        pinned_offsets = numpy.array([numpy.mean(measure.phase_offsets(ring, centres[(centres > edges[k])
                                                                                     & (centres < edges[k + 1])]))
                                      if numpy.sum((centres > edges[k]) & (centres < edges[k + 1])) else numpy.nan
                                      for k in range(WINDOW_CYCLES)])
        figures.update(pinned_offsets_ps=numpy.round(pinned_offsets * 1e12, 2).tolist(),
                       dac_right_pinned=correction_sign(codes, pinned_offsets * 1e12, rise_reads, fall_reads)[0])

        tail = edges[-(SPUR_CYCLES + 1):]
        inside = centres[(centres > tail[0]) & (centres < tail[-1])]
        if len(inside) < 2 * SPUR_CYCLES:
            figures.update(window_locked=0, reason="injection did not run through the window")
            return figures
        # The outputs carry every free-running crossing of p0, and each injection moves the ring part of the way
        # to zero correction, so their mean phase lies between the phase an injection meets and the one it
        # leaves. The crossing nearest each centre lies inside the short; its offset is kept for comparison.
        try:
            _, phases = free_phases(ring, centres, period, tail[0], tail[-1])
            carried = carried_phases(ring, centres, period, tail[0], tail[-1])
        except ValueError as error:
            raise SimulationFailed(f"window's phase from the free-running ring: {error}") from None
        pinned = measure.phase_offsets(ring, inside)
        figures.update(mean_ps=float(numpy.mean(carried)) * 1e12, met_ps=float(numpy.mean(phases)) * 1e12,
                       spread_ps=float(numpy.ptp(phases)) * 1e12, pinned_ps=float(numpy.mean(pinned)) * 1e12)
        figures["spur_inj_dbc"], figures["spur_half_dbc"] = measure.sidebands(
            t, data["v(ck0)"], tail[0], self.fref, SPUR_CYCLES, self.fout)
        figures["power_mw"] = measure.mean_power(t, data["i(vdd)"], self.vdd, tail[0], tail[-1]) * 1e3
        return figures

    def reference_timing(self, data):
        """Q's lag behind I past a quarter period at the pads, x's high time, and the delay from I's rising and
        falling pad crossings to the injection centres, over the window's last cycles, in seconds."""
        half = self.vdd / 2
        t = data["time"]
        reference = measure.crossings(t, data["v(ck_ref)"], half, "rise")
        if len(reference) < WINDOW_CYCLES + 1:
            raise SimulationFailed("the run holds too few reference cycles")
        start, stop = reference[WINDOW_CYCLES - SPUR_CYCLES], reference[WINDOW_CYCLES]

        def edges(name, kind):
            found = measure.crossings(t, data[name], half, kind)
            return found[(found > start) & (found < stop)]

        centres = measure.pulse_centres(t, data["v(xtile.inj)"], half)
        i_rises, i_falls = edges("v(ref_i_pad)", "rise"), edges("v(ref_i_pad)", "fall")
        q_lag = (mean_delay(i_rises, edges("v(ref_q_pad)", "rise"))
                 + mean_delay(i_falls, edges("v(ref_q_pad)", "fall"))) / 2 - 0.25 / self.fref
        return {"q_late": q_lag, "x_high": mean_delay(edges("v(xtile.x)", "rise"), edges("v(xtile.x)", "fall")),
                "inj_after_rise": mean_delay(i_rises, centres), "inj_after_fall": mean_delay(i_falls, centres)}

    def step(self, data, step_at):
        """The ring's response to the reference step at step_at, from the window's last two cycles on.

        The ring's phase before each injection comes from its free-running crossings between injections, as the
        balance run reads it and as the model reports it. The crossing inside a pulse holds part of that pulse's
        correction, which made the response read ahead of the model's wherever beta is below 1.
        """
        half = self.vdd / 2
        t = data["time"]
        reference = measure.crossings(t, data["v(ck_ref)"], half, "rise")
        ring = measure.crossings(t, data["v(xtile.p0)"], half, "rise")
        centres = measure.pulse_centres(t, data["v(xtile.inj)"], half)
        try:
            centres, before = free_phases(ring, centres, 1.0 / self.fout, reference[WINDOW_CYCLES - 2], numpy.inf)
        except ValueError as error:
            raise SimulationFailed(f"step response: {error}") from None
        first = int(numpy.sum(centres < step_at))
        if len(centres) - first < STEP_INJECTIONS:
            raise SimulationFailed("the run holds too few injections after the reference step")
        return step_response(before, first, STEP_PS * 1e-12)

    def decisions(self, t, level, edges):
        """A latch output as the logic reads it: at each falling edge of ck_ref (the injection on I rising) and at
        each rising edge after the first (the injection on I falling), over the cycles between edges."""
        middles = (edges[:-1] + edges[1:]) / 2
        rise = (numpy.interp(middles, t, level) > self.vdd / 2).astype(float)
        fall = (numpy.interp(edges[1:], t, level) > self.vdd / 2).astype(float)
        return rise, fall


def chirp(first, period, high, low, steps):
    """Injection centres from first on, and the detuning of each interval: steps intervals of INJECTION_RATIO
    periods less a detuning falling evenly from high to low periods (positive: the ring slower than the
    injections), after a first interval at high."""
    detunings = numpy.concatenate([[high], numpy.linspace(high, low, steps)]) * period
    centres = first + numpy.concatenate([[0.0], numpy.cumsum(INJECTION_RATIO * period - detunings)])
    return centres, detunings


def mean_delay(starts, ends):
    """Mean time from each start to the first end after it; a start with no end after it is left out."""
    starts, ends = numpy.sort(numpy.asarray(starts, dtype=float)), numpy.sort(numpy.asarray(ends, dtype=float))
    following = numpy.searchsorted(ends, starts, side="right")
    kept = following < len(ends)
    if not numpy.any(kept):
        raise ValueError("no edge follows the edges it is timed from")
    return float(numpy.mean(ends[following[kept]] - starts[kept]))


def free_line(rises, start, stop, period):
    """Line through the ring's rising crossings between start and stop: (crossing at start's count 0, period)."""
    rises = numpy.asarray(rises, dtype=float)
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) < 3:
        raise ValueError(f"{len(inside)} ring crossings between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    counts = numpy.round((inside - inside[0]) / period)
    if len(set(counts)) != len(counts):
        raise ValueError("two ring crossings within one period")
    slope, intercept = numpy.polyfit(counts, inside, 1)
    return intercept, slope


def free_running_line(data, vdd, period):
    """Free-running frequency and the rising crossing of p0 nearest BALANCE_FIRST from a run without injections;
    period is the expected one, within a quarter period over the line."""
    half = vdd / 2
    t = data["time"]
    if numpy.max(data["v(inj)"]) > half:
        raise SimulationFailed("free-running core: an injection pulse in a run without reference edges")
    rises = measure.crossings(t, data["v(p0)"], half, "rise")
    if len(rises[rises > FREE_RUN_FROM]) < FREE_RUN_PERIODS:
        raise SimulationFailed(f"free-running core: {len(rises[rises > FREE_RUN_FROM])} rising crossings after "
                               f"{FREE_RUN_FROM * 1e9:.1f} ns, fewer than {FREE_RUN_PERIODS}")
    try:
        _, slope = free_line(rises, FREE_RUN_FROM, t[-1], period)
    except ValueError as error:
        raise SimulationFailed(f"free-running core: {error}") from None
    return 1.0 / slope, float(rises[numpy.argmin(numpy.abs(rises - BALANCE_FIRST))])


def injection_phases(rises, centres, period):
    """The ring's phase at each injection centre, before and after its correction (late positive), and the ring
    period and whole cycles of each interval.

    Between injections the ring runs free, so a line through its crossings FREE_SKIP to FREE_SKIP + FREE_SPAN - 1
    periods after injection k gives the phase that injection k left (the line at the crossing nearest the centre)
    and, carried on to the next centre, the phase that injection k + 1 meets. The phase before the first
    injection comes from the crossings before it, and is nan where there are fewer than three, as is the phase
    after the last one where the run ends too soon after it.
    """
    centres = numpy.asarray(centres, dtype=float)
    count = len(centres)
    before, after = numpy.full(count, numpy.nan), numpy.full(count, numpy.nan)
    periods, cycles = numpy.full(count - 1, numpy.nan), numpy.zeros(count - 1, dtype=int)

    # the ring may have run too few periods before the first injection to give it a phase
    try:
        start, slope = free_line(rises, centres[0] - (FREE_SKIP + FREE_SPAN) * period, centres[0] - 1.5 * period,
                                 period)
        before[0] = start + round((centres[0] - start) / slope) * slope - centres[0]
    except ValueError:
        pass
    for k in range(count):
        low = centres[k] + (FREE_SKIP - 0.5) * period
        high = centres[k] + (FREE_SKIP + FREE_SPAN - 0.5) * period
        try:
            first, slope = free_line(rises, low, high, period)
        except ValueError:
            if k + 1 < count:
                raise
            break
        left = first - FREE_SKIP * slope
        after[k] = left - centres[k]
        if k + 1 < count:
            turns = round((centres[k + 1] - left) / slope)
            before[k + 1] = left + turns * slope - centres[k + 1]
            periods[k], cycles[k] = slope, turns
    return before, after, periods, cycles


def free_phases(rises, centres, period, start, stop):
    """The injection centres between start and stop, and the ring's phase that each meets (late positive).

    Each phase comes from the ring's free-running crossings after the injection before it, carried to the centre
    as injection_phases reads them, so the injection just before start is read as well. Raises ValueError where
    there is no such injection or too few free-running crossings between two of them.
    """
    centres = numpy.asarray(centres, dtype=float)
    earlier = int(numpy.sum(centres <= start))
    if not earlier:
        raise ValueError(f"no injection before {start * 1e9:.4f} ns to carry the ring's phase from")
    centres = centres[earlier - 1:]
    centres = centres[centres < stop]
    if len(centres) < 2:
        raise ValueError(f"no injection between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    before = injection_phases(rises, centres, period)[0]
    return centres[1:], before[1:]


def correction_fit(before, after, phase, count=BALANCE_LOCAL):
    """Correction per injection (beta) and the detuning an injection that holds the ring at phase, from a line
    after = before - beta (before - zero) through the count injections whose phase before lies nearest phase.

    The correction saturates towards the ends of the locking range, so the line is taken where the loop locks.
    """
    before, after = numpy.asarray(before, dtype=float), numpy.asarray(after, dtype=float)
    if len(before) != len(after) or len(before) < 3:
        raise ValueError("a correction fit needs three injections or more")
    nearest = numpy.argsort(numpy.abs(before - phase))[:count]
    if numpy.ptp(before[nearest]) <= 0:
        raise ValueError("a correction fit needs injections at different phases")
    slope, intercept = numpy.polyfit(before[nearest], after[nearest], 1)
    beta = 1.0 - slope
    if beta <= 0:
        raise ValueError(f"the injections do not correct the ring (beta {beta:.3f})")
    return beta, phase - (intercept + slope * phase)


def balance_phase(phases, early, resolves=None, tau=TAU_PS * 1e-12):
    """Phase at which the decisions turn from early (ring ahead, lower phases) to late, and the gap around it.

    The turn lies between the neighbouring phases where the fewest decisions fall on the wrong side. Where those
    two read early below and late above, their comparator's regeneration times (resolves, s) place it, since the
    time to resolve falls as the log of the comparator's input, which grows with the distance from the turn.
    Otherwise, or without resolves, it is the midpoint. Raises ValueError if the decisions hold one sign only.
    """
    phases = numpy.asarray(phases, dtype=float)
    early = numpy.asarray(early, dtype=bool)
    if len(phases) != len(early) or not len(phases):
        raise ValueError("phases and decisions must be of one length, and not empty")
    if early.all() or not early.any():
        raise ValueError(f"every decision reads {'early' if early.all() else 'late'} from "
                         f"{phases.min() * 1e12:+.2f} to {phases.max() * 1e12:+.2f} ps")
    order = numpy.argsort(phases)
    phases, early = phases[order], early[order]
    # wrong decisions for a turn between index - 1 and index: late ones below, early ones above
    wrong = [int(numpy.sum(~early[:index]) + numpy.sum(early[index:])) for index in range(1, len(phases))]
    index = 1 + int(numpy.argmin(wrong))
    low, high = phases[index - 1], phases[index]
    share = 0.5
    if resolves is not None and early[index - 1] and not early[index]:
        times = numpy.asarray(resolves, dtype=float)[order]
        if numpy.all(numpy.isfinite(times[index - 1:index + 1])):
            ratio = math.exp(min(max((times[index] - times[index - 1]) / tau, -30.0), 30.0))
            share = ratio / (1.0 + ratio)
    return low + share * (high - low), high - low


def resolve_times(t, strobe, plus, minus, vdd, after):
    """Time from each strobe after the given moments to the comparator's outputs parting by vdd/2, or nan."""
    half = vdd / 2
    strobes = measure.crossings(t, strobe, half, "rise")
    parted = measure.crossings(t, numpy.abs(numpy.asarray(plus) - numpy.asarray(minus)), half, "rise")
    times = []
    for moment in after:
        began = strobes[strobes > moment]
        if not len(began):
            times.append(numpy.nan)
            continue
        ended = parted[parted > began[0]]
        times.append(ended[0] - began[0] if len(ended) else numpy.nan)
    return numpy.array(times)


def edge_kinds(centres, edges):
    """For each injection centre, whether it follows one of I's rising edges (edges alternate from a rising
    one), its delay from that edge, and whether it is the only injection since the edge before it."""
    centres, edges = numpy.asarray(centres, dtype=float), numpy.asarray(edges, dtype=float)
    index = numpy.searchsorted(edges, centres) - 1
    if not len(centres) or index[0] < 0:
        raise SimulationFailed("balance run: an injection before the first reference edge")
    single = numpy.insert(numpy.diff(index) == 1, 0, index[0] == 0)
    return index % 2 == 0, centres - edges[index], single


def read_balance(data, vdd, period, edges):
    """Each injection's phases, decision, polarity, regeneration time, kind (I rising or falling) and delay from
    its edge of I in a balance run, and how many come before the first slip, wrong polarity or lost edge.

    edges are I's edges without the upstream skew, so the delays of the two kinds differ by the whole skew.
    """
    half = vdd / 2
    t = data["time"]
    centres = measure.pulse_centres(t, data["v(inj)"], half)
    rises = measure.crossings(t, data["v(p0)"], half, "rise")
    if len(centres) < 4:
        raise SimulationFailed(f"balance run: {len(centres)} injections")
    rising, delays, single = edge_kinds(centres, edges)
    before, after, periods, cycles = injection_phases(rises, centres, period)
    # a decision and pol are held from the injection's strobe to the next one's
    reads = centres + INJECTION_RATIO * period / 2
    early = numpy.interp(reads, t, data["v(dec)"]) > half
    pol = numpy.interp(reads, t, data["v(pol)"]) > half
    resolves = resolve_times(t, data["v(xsampler.strobe)"], data["v(xsampler.d_op)"], data["v(xsampler.d_om)"],
                             vdd, centres)
    good = numpy.insert(cycles == INJECTION_RATIO, 0, True) & pol & single
    used = int(numpy.argmin(good)) if not good.all() else len(good)
    return {"centres": centres, "before": before, "after": after, "periods": periods, "cycles": cycles,
            "early": early, "pol": pol, "resolves": resolves, "rising": rising, "delays": delays, "used": used}


def cycle_phase(rises, centres, period, start, stop):
    """Mean free-running phase that the injections between start and stop meet (free_phases), or nan where the
    cycle holds none or no injection comes before it."""
    try:
        _, phases = free_phases(rises, centres, period, start, stop)
    except ValueError:
        return numpy.nan
    return float(numpy.mean(phases))


def window_rule(ring, centres, edges, counts, rise_reads, fall_reads, pols, codes, period, balance_beta):
    """Whether the window is locked, from the ring's rising crossings, the injection centres, the reference
    edges (WINDOW_CYCLES + 1) and what the logic read and set in each cycle between them.

    Every cycle holds 16 ring cycles, pol reads right, both kinds of injection read both signs, the code moves
    the phase the right way and the logic steps it the right way. None of that needs the injection, so the window
    also fits the correction per injection over its cycles after the first: beta must be positive and within
    WINDOW_BETA_SHARE of the balance run's, and the injections must leave the ring nearer zero correction than
    they met it.
    """
    figures = {"counts": numpy.asarray(counts).tolist(), "rise_early": numpy.asarray(rise_reads).tolist(),
               "fall_early": numpy.asarray(fall_reads).tolist(), "codes": numpy.asarray(codes).tolist()}

    # the first cycle's reads are the restore's and the first injection's
    rise_both = 0 < numpy.mean(rise_reads[1:]) < 1
    fall_both = 0 < numpy.mean(fall_reads[1:]) < 1
    pol_right = bool(numpy.all(pols[0][1:] == 1) and numpy.all(pols[1][1:] == 1))
    every_sixteen = bool(numpy.all(numpy.asarray(counts) == RATIO))

    # the DAC's sign from the ring's free-running phase in each cycle, as the phase error reads it
    cycles = len(edges) - 1
    cycle_offsets = numpy.array([cycle_phase(ring, centres, period, edges[k], edges[k + 1]) for k in range(cycles)])
    dac_right, logic_right = correction_sign(codes, cycle_offsets * 1e12, rise_reads, fall_reads)

    correction = window_correction(ring, centres, edges, period)
    beta = correction["beta"]
    beta_right = bool(numpy.isfinite(beta) and beta > 0 and abs(beta / balance_beta - 1) <= WINDOW_BETA_SHARE)
    figures.update(every_sixteen=every_sixteen, rise_both=bool(rise_both), fall_both=bool(fall_both),
                   pol_right=pol_right, dac_right=dac_right, logic_right=logic_right,
                   offsets_ps=numpy.round(cycle_offsets * 1e12, 2).tolist(), beta=beta, balance_beta=balance_beta,
                   beta_right=beta_right, toward_zero=correction["toward_zero"],
                   zeros_ps=[round(zero * 1e12, 2) for zero in correction["zeros"]])
    figures["window_locked"] = int(every_sixteen and rise_both and fall_both and pol_right and dac_right
                                   and logic_right and beta_right and correction["toward_zero"])
    return figures


def window_correction(rises, centres, edges, period):
    """The correction per injection over the window's cycles after the first: beta and each kind's zero from
    kind_fit, and whether the injections leave the ring nearer its kind's zero than they met it (in the mean).
    An injection in the first half of a reference cycle follows I rising. beta is nan where either kind has
    fewer than two injections with both phases, or all of one kind met the ring at one phase.
    """
    centres = numpy.asarray(centres, dtype=float)
    used = centres[(centres > edges[0]) & (centres < edges[-1])]
    found = {"beta": numpy.nan, "zeros": (numpy.nan, numpy.nan), "toward_zero": False}
    if len(used) < 4:
        return found
    before, after, _, _ = injection_phases(rises, used, period)
    index = numpy.searchsorted(edges, used) - 1
    rising = (used - edges[index]) < (edges[index + 1] - edges[index]) / 2
    keep = (used > edges[1]) & numpy.isfinite(before) & numpy.isfinite(after)
    before, after, rising = before[keep], after[keep], rising[keep]
    for members in (rising, ~rising):
        if numpy.sum(members) < 2 or numpy.ptp(before[members]) <= 0:
            return found
    beta, zeros = kind_fit(before, after, rising)
    if not numpy.isfinite(beta) or beta == 0:
        return {**found, "beta": beta}
    zero = numpy.where(rising, zeros[0], zeros[1])
    toward = float(numpy.mean(numpy.abs(after - zero))) < float(numpy.mean(numpy.abs(before - zero)))
    return {"beta": float(beta), "zeros": zeros, "toward_zero": toward}


def kind_fit(before, after, rising):
    """beta and the zero of each kind (rise, fall) from a least-squares line after = before - beta (before - zero)
    with one beta and one zero for each kind."""
    before, after = numpy.asarray(before, dtype=float), numpy.asarray(after, dtype=float)
    rising = numpy.asarray(rising, dtype=bool)
    basis = numpy.column_stack([before, rising, ~rising]).astype(float)
    slope, rise_term, fall_term = numpy.linalg.lstsq(basis, after, rcond=None)[0]
    beta = 1.0 - slope
    if beta == 0:
        return beta, (numpy.nan, numpy.nan)
    return beta, (rise_term / beta, fall_term / beta)


def carried_phases(rises, centres, period, start, stop):
    """Mean offset of the ring's free-running crossings from the grid of injection instants, one for each
    interval that begins at an injection between start and stop and ends at the next one (late positive).

    An interval of R ring periods puts R crossings on a line from the phase the injection left to the one the
    next injection meets, each against the grid that divides the interval into R, so their mean lies
    (R - 1) / 2R of the way along. Raises ValueError where no injection begins an interval between start and stop
    or where the ring runs too few free crossings in one.
    """
    centres = numpy.asarray(centres, dtype=float)
    first = int(numpy.searchsorted(centres, start))
    last = int(numpy.searchsorted(centres, stop))
    if last <= first or last >= len(centres):
        raise ValueError(f"no interval between injections begins between {start * 1e9:.4f} and "
                         f"{stop * 1e9:.4f} ns")
    chosen = centres[first:last + 1]
    before, after, _, cycles = injection_phases(rises, chosen, period)
    if numpy.any(numpy.isnan(after[:-1])):
        raise ValueError("too few free-running crossings after an injection")
    share = (cycles - 1) / (2.0 * cycles)
    return after[:-1] + share * (before[1:] - after[:-1])


def correction_sign(codes, offsets, rise, fall):
    """Whether the window's corrections have the right sign, as (DAC, logic).

    codes[k] is the DAC code during cycle k, offsets[k] the ring's mean offset from the pulse centres in that cycle
    (late positive), rise[k] and fall[k] its decisions (1 early). A higher code must make the ring earlier, so the
    offsets fall against the code over the cycles after the first. The tracker turns a cycle's decisions into a
    code two cycles later (read at the next edge, applied at the one after), so a cycle whose two decisions agree
    must be followed by a code step down if they read early and up if late. Either answer is False where the
    window holds no such evidence (a code that moved less than 2 LSB, or no cycle of agreeing decisions).
    """
    codes, offsets = numpy.asarray(codes, dtype=float), numpy.asarray(offsets, dtype=float)
    rise, fall = numpy.asarray(rise), numpy.asarray(fall)
    if not len(codes) == len(offsets) == len(rise) == len(fall) or len(codes) < 4:
        raise ValueError("the window's codes, offsets and decisions must be of one length of four or more")
    used = slice(1, None)
    known = numpy.isfinite(offsets[used])
    spread = numpy.ptp(codes[used][known]) if numpy.any(known) else 0
    dac_right = bool(spread >= 2 and numpy.polyfit(codes[used][known], offsets[used][known], 1)[0] < 0)

    steps = []
    for cycle in range(1, len(codes) - 2):
        if rise[cycle] == fall[cycle]:
            step = codes[cycle + 2] - codes[cycle + 1]
            steps.append(step < 0 if rise[cycle] else step > 0)
    logic_right = bool(steps) and all(steps)
    return dac_right, logic_right


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="comma-separated blocks taken from model/spice")
    parser.add_argument("--preset", help="BAND:CODE:LSB_HZ from an earlier run, only while designing")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds, fewer only while designing")
    parser.add_argument("--q-late", type=float, default=0.0, metavar="PS",
                        help="Q this many ps later than a quarter period behind I (the skew bench)")
    parser.add_argument("--hold-level", type=float, metavar="LSB",
                        help="hold the window's level here in the tracking gear, the dither running (make loop-dither)")
    args = parser.parse_args(argv)
    if not math.isfinite(args.q_late):
        parser.error("--q-late must be a number of ps")
    if args.hold_level is not None and not 1 <= args.hold_level < 511:
        parser.error("--hold-level must lie within the tracker's rails, 1 to 511")
    return args


def main():
    args = arguments()

    env = os.environ
    try:
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        twins = [name for name in args.behavioural.split(",") if name]
        if twins:
            netlist = behavioural(netlist, twins, pathlib.Path(env["SIGNOFF_DIR"]))
        bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], netlist,
                      float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FREF"]))
        if env.get("SIGNOFF_CORNER") in FINE_CORNERS:
            bench.first_step = FINE_STEP
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set")
    except ValueError as error:
        sys.exit(f"loop: {error}")
    try:
        run(bench, args)
    except (SimulationFailed, tile_model.ModelFailed, ValueError) as error:
        sys.exit(f"loop: {error}")


def curve_trim(trim_curve, skew):
    """The fractional trim code at which the skew over tile_model.TRIM_POINTS reaches skew."""
    codes = numpy.array(tile_model.TRIM_POINTS, dtype=float)
    skews = numpy.array([trim_curve[code] for code in tile_model.TRIM_POINTS])
    order = numpy.argsort(skews)
    return float(numpy.interp(skew, skews[order], codes[order]))


def curve_skew(trim_curve, trim):
    """The skew at a trim code, from the curve over tile_model.TRIM_POINTS."""
    return float(numpy.interp(trim, tile_model.TRIM_POINTS, [trim_curve[code] for code in tile_model.TRIM_POINTS]))


def model_fit(bench, band, tile, lsb_hz, trim_curve, rise_late, trim):
    """The model's parameters at this corner, for a settling run from 10 LSB above the code of zero detuning.

    tile holds the balance run's fit at the given trim (code, free_hz, beta, null, balance_skew), trim_curve maps
    the trim codes of tile_model.TRIM_POINTS to the worst I-path seed's skew in seconds. The model's rx skew is
    that curve moved to the balance run's skew at its trim, less the upstream skew that the model adds itself: the
    model's servo then settles where the tile's rising and falling decisions each balance, as its sampler has one
    null for both kinds.
    """
    shift = tile["balance_skew"] - rise_late - curve_skew(trim_curve, trim)
    skews = {code: trim_curve[code] + shift for code in tile_model.TRIM_POINTS}
    # the servo moves a trim code every 256 one-sided decisions, so the run holds twice what it needs
    needed = curve_trim(skews, -rise_late)
    cycles = int(min(max(SETTLE_MIN_CYCLES, 2 * 256 * abs(needed - TRIM_MID) + SETTLE_MIN_CYCLES),
                     SETTLE_MAX_CYCLES))
    start = tile["code"] + (bench.fout - tile["free_hz"]) / lsb_hz + SETTLE_START_LSB
    return {"fref_hz": bench.fref, "cycles": cycles, "fit_band": band, "fit_code": tile["code"],
            "fit_hz": tile["free_hz"], "lsb_hz": lsb_hz, "beta": tile["beta"], "share": 0.25,
            **{f"skew_trim{code}_ps": skews[code] * 1e12 for code in tile_model.TRIM_POINTS},
            "upstream_ps": rise_late * 1e12, "null_ps": tile["null"] * 1e12,
            "start_phase": -0.25, "preset_code": int(start), "preset_frac": int((start % 1) * 1024),
            "preset_trim": TRIM_MID, "slip_step": max(1, round(0.01 * bench.fout / lsb_hz)), "settle_cycles": 1,
            "acq_cycles": 48, "acq_shift": 8, "track_shift": 5, "servo": 1, "path_delay_ps": 20.0, "step_ps": 0.0}


def paired_correction_fit(before, after, rising, turns, count=BALANCE_KIND_LOCAL):
    """Correction per injection (beta) and the zero of each kind, from after = before - beta (before - zero) with
    one beta and a zero for the injections on I rising and one for those on I falling, through the count
    injections of each kind whose phase before lies nearest that kind's turn (turns = (rise, fall)).
    """
    before, after = numpy.asarray(before, dtype=float), numpy.asarray(after, dtype=float)
    rising = numpy.asarray(rising, dtype=bool)
    if not len(before) == len(after) == len(rising):
        raise ValueError("a correction fit needs a phase after and a kind for each phase before")
    rows = []
    for members, turn in ((rising, turns[0]), (~rising, turns[1])):
        index = numpy.flatnonzero(members & numpy.isfinite(before) & numpy.isfinite(after))
        nearest = index[numpy.argsort(numpy.abs(before[index] - turn))[:count]]
        if len(nearest) < 2 or numpy.ptp(before[nearest]) <= 0:
            raise ValueError("a correction fit needs two injections of each kind at different phases")
        rows.append(nearest)
    chosen = numpy.concatenate(rows)
    beta, zeros = kind_fit(before[chosen], after[chosen], rising[chosen])
    if beta <= 0:
        raise ValueError(f"the injections do not correct the ring (beta {beta:.3f})")
    return beta, zeros


def balance_skew(centre_skew, turns, nulls, beta):
    """The skew of the rising injections' centres, late positive, less the skew at which the tile's rising and
    falling decisions would each balance.

    Injections of one beta whose centres alternate by a skew S leave the ring's phases before them, each against
    its own centre, 2 S / (2 - beta) apart (rising less falling, negated). Both kinds balance where those phases
    sit at their own turns, each null from its own zero, which holds at S = (fall turn - rise turn)
    + beta (rise null - fall null) / 2. A model whose kinds share one null and whose skew is the result balances
    at the same trim.
    """
    return centre_skew + (turns[0] - turns[1]) - beta * (nulls[0] - nulls[1]) / 2


def tile_fit(sweep, code, lsb_hz, fout):
    """The model's view of the tile at the held code from a balance run: the free-running frequency, the
    correction per injection, the null against zero correction, the rise/fall skew that the model's rx takes,
    and the code where the decisions balance at 16 f_ref.

    Each kind of injection (I rising, I falling) gets its own turn, zero and null; the model's null is their
    mean. The first injection meets the free-running ring and is left out of the correction fit. The model
    locks where beta times its offset equals the detuning of eight ring periods, so its null is the detuning
    that holds the tile at the turn, over beta.
    """
    used = sweep["used"]
    if used < BALANCE_USED:
        raise SimulationFailed(f"balance run: a slip, a wrong polarity or a lost edge after {used} injections")
    before, after = sweep["before"][:used], sweep["after"][:used]
    rising = numpy.asarray(sweep["rising"][:used], dtype=bool)
    known = numpy.isfinite(before)
    turns, gaps = [], []
    for label, members in (("rising", rising), ("falling", ~rising)):
        pick = members & known
        try:
            turn, gap = balance_phase(before[pick], sweep["early"][:used][pick], sweep["resolves"][:used][pick])
        except ValueError as error:
            raise SimulationFailed(f"balance run, injections on I {label}: {error}") from None
        turns.append(turn)
        gaps.append(gap)
    beta, zeros = paired_correction_fit(before[1:], after[1:], rising[1:], turns)
    nulls = [turn - zero for turn, zero in zip(turns, zeros)]
    delays = numpy.asarray(sweep["delays"][:used], dtype=float)
    centre_skew = float(numpy.mean(delays[rising]) - numpy.mean(delays[~rising]))
    null = (nulls[0] + nulls[1]) / 2
    detuning = beta * null
    free_hz = 1.0 / float(numpy.median(sweep["periods"][:used - 1]))
    locked_hz = 1.0 / (1.0 / fout + detuning / INJECTION_RATIO)
    return {"code": code, "free_hz": free_hz, "beta": beta, "phase": (turns[0] + turns[1]) / 2, "gap": max(gaps),
            "detuning": detuning, "null": null, "zero": (zeros[0] + zeros[1]) / 2, "turns": turns, "gaps": gaps,
            "zeros": list(zeros), "nulls": nulls, "centre_skew": centre_skew,
            "balance_skew": balance_skew(centre_skew, turns, nulls, beta),
            "balance_code": code + (locked_hz - free_hz) / lsb_hz}


def settle(bench, fit):
    """The settling run on the model fitted at this corner: search, polarity, acquisition, tracking, servo."""
    trace = tile_model.run(bench.folder / "model", fit)
    figures = tile_model.settled(trace, SETTLE_WINDOW)
    figures["cycles"] = fit["cycles"]
    figures["settled"] = int(figures["injecting"] and figures["tracking_gear"] and figures["every_sixteen"]
                             and figures["pol_right"] and abs(figures["drift_ps"]) <= SETTLED_PS
                             and 0 < figures["rise_early"] < 1 and 0 < figures["fall_early"] < 1
                             and figures["trim_span"] <= 1 and 0 < figures["trim"] < 127)
    return figures


def model_step(bench, fit):
    """The model's response to a STEP_PS reference step, made half way through the settling run."""
    trace = tile_model.run(bench.folder / "model_step", {**fit, "step_ps": STEP_PS})
    middle = fit["cycles"] // 2
    rows = slice(middle - 8, middle + 8)
    offsets = numpy.column_stack([trace["rise_offset_ps"][rows], trace["fall_offset_ps"][rows]]).ravel()
    return step_response(offsets, first_moved(offsets, STEP_PS), STEP_PS)


def first_moved(offsets, step):
    """Index of the first injection whose offset fell by more than half the step against the two before it of
    its own kind (rise and fall injections alternate)."""
    offsets = numpy.asarray(offsets, dtype=float)
    for index in range(4, len(offsets)):
        if offsets[index] - numpy.mean(offsets[index - 4:index:2]) < -step / 2:
            return index
    raise ValueError("no injection moved with the reference step")


def step_response(offsets, first, step):
    """The ring's output phase after a reference step, as a share of the step, from the first injection moved.

    offsets holds the ring's offset from each injection centre (late positive) with rise and fall injections
    alternating, first the index of the first injection whose reference edge moved by step (late positive). The
    baseline is a line through the injections before the step with its own level for each kind, so a residual
    rise/fall skew and the drift of a code that is still walking drop out. 0 is a ring that has not moved yet and
    1 one that has followed the whole step.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    if step == 0 or first < 4 or first >= len(offsets):
        raise ValueError("a step response needs a step and four injections before the first one moved")
    index = numpy.arange(len(offsets), dtype=float)
    kinds = index % 2
    basis = numpy.column_stack([numpy.ones_like(index), index, kinds])
    line = numpy.linalg.lstsq(basis[:first], offsets[:first], rcond=None)[0]
    base = basis[first:] @ line
    return 1 + (offsets[first:] - base) / step


def step_error(model, transistors, count):
    """Largest difference of two step responses over the injections after the first moved one, up to count, in % of
    the step. The first moved injection is left out: in the transistors the ring's crossing falls inside that
    injection's own pulse and holds part of its correction, where the model reads the ring before it."""
    if len(model) < count or len(transistors) < count or count < 2:
        raise ValueError(f"a step response holds fewer than {count} injections")
    model, transistors = numpy.asarray(model[1:count]), numpy.asarray(transistors[1:count])
    return 100.0 * float(numpy.max(numpy.abs(model - transistors)))


def run(bench, args):
    global SEEDS
    started = os.times()
    SEEDS = range(1, args.seeds + 1)
    bench.q_late = args.q_late * 1e-12
    if bench.q_late:
        bench.note(f"Q {args.q_late:+.2f} ps from a quarter period behind I in every deck that drives it")
    gain = 1
    if args.preset:
        band, exact, lsb_hz = (kind(value) for kind, value in zip((int, float, float), args.preset.split(":")))
    else:
        band, exact, lsb_hz = bench.quick_preset(gain)
    code = int(round(exact))

    # The sampler seeds run beside the I-path decks; nothing in either depends on the other.
    sampler = bench.start_sampler_offsets()

    # I path seeds, eight a deck: at tt one deck of 32 took about 400 s, one of eight 62 s
    try:
        chunks = [list(SEEDS[first:first + 8]) for first in range(0, len(SEEDS), 8)]
        skews = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=ISKEW_WORKERS) as pool:
            for found in pool.map(lambda chunk: bench.injection_skew(band, code, gain, chunk,
                                                                      name=f"iskew{chunk[0]}"), chunks):
                skews.update(found)
        worst_skew_seed = max(skews, key=lambda seed: abs(skews[seed]))
        bench.note(f"I path: worst seed {worst_skew_seed}, rise/fall skew {skews[worst_skew_seed] * 1e12:.2f} ps")

        # the upstream tile's rise/fall skew, of the sign that adds to the worst seed's, and the worst seed's skew
        # across the trim, which is steeper at its ends than near mid-code, in one deck
        rise_late = math.copysign(UPSTREAM_SKEW, skews[worst_skew_seed])
        trim_curve = {TRIM_MID: skews[worst_skew_seed]}
        cases = [(worst_skew_seed, trim) for trim in tile_model.TRIM_POINTS if trim not in trim_curve]
        found = bench.injection_skew_cases(band, code, gain, cases, name="iskew_trim")
        trim_curve.update({trim: skew for (_, trim), skew in found.items()})
        if trim_curve[0] == trim_curve[127]:
            raise SimulationFailed("the rx trim does not move the injection skew")
        bench.note("rx trim, worst seed: " + ", ".join(f"{trim} {trim_curve[trim] * 1e12:.2f} ps"
                                                       for trim in tile_model.TRIM_POINTS))
    except BaseException:
        # the sampler bench and its ngspice runs share a session of their own
        os.killpg(sampler.pid, signal.SIGKILL)
        sampler.wait()
        raise

    # sampler seeds
    offsets = bench.sampler_offsets(sampler)
    sigma3 = measure.three_sigma(list(offsets.values()))
    mean_offset = numpy.mean(list(offsets.values()))
    worst_offset_seed = max(offsets, key=lambda seed: abs(offsets[seed] - mean_offset))
    deviation = offsets[worst_offset_seed] - mean_offset
    bench.note(f"sampler: worst seed {worst_offset_seed}, null {offsets[worst_offset_seed] * 1e12:.2f} ps, "
               f"{deviation * 1e12:.2f} ps from the seeds' mean")
    print(f"sampler_offset_ps = {sigma3 * 1e12:.3f}")

    # the tile's own null and correction: the balance run at the preset code with the worst seeds and the trim
    # that the I-path decks give, its sweep laid on the same core running free
    balance_trim = int(min(max(round(curve_trim(trim_curve, -rise_late)), 0), 127))
    free_hz, first_crossing = bench.free_running(band, code, gain, worst_skew_seed, balance_trim, worst_offset_seed)
    bench.note(f"free-running core: {free_hz / 1e9:.5f} GHz at code {code}, "
               f"{100 * (free_hz / (bench.fout + (code - exact) * lsb_hz) - 1):+.3f} % from the preset's line")
    sweep = bench.balance_run(band, code, gain, free_hz, first_crossing, worst_skew_seed, worst_offset_seed,
                              balance_trim, rise_late)
    bench.note("balance run: " + "; ".join(
        f"{'rise' if rising else 'fall'} {before * 1e12:+.2f} to {after * 1e12:+.2f} ps {'early' if early else 'late'}"
        for before, after, early, rising in zip(sweep["before"], sweep["after"], sweep["early"], sweep["rising"])))
    tile = tile_fit(sweep, code, lsb_hz, bench.fout)
    bench.note(f"balance run: {sweep['used']} of {len(sweep['before'])} injections used at trim {balance_trim}, "
               f"beta {tile['beta']:.3f}, {tile['free_hz'] / 1e9:.5f} GHz at code {code}, "
               f"balance at code {tile['balance_code']:.1f}, receivers and XOR {sweep['path_delay'] * 1e12:.1f} ps, "
               f"edge to centre {numpy.mean(sweep['delays']) * 1e12:.1f} ps")
    for index, kind in enumerate(("rise", "fall")):
        bench.note(f"balance run, {kind}: decisions turn at {tile['turns'][index] * 1e12:+.2f} ps "
                   f"(gap {tile['gaps'][index] * 1e12:.2f} ps), zero correction at {tile['zeros'][index] * 1e12:+.2f} "
                   f"ps, null {tile['nulls'][index] * 1e12:+.2f} ps")
    predicted = curve_skew(trim_curve, balance_trim)
    bench.note(f"balance run: centres' rise/fall skew {tile['centre_skew'] * 1e12:+.2f} ps with the upstream "
               f"{rise_late * 1e12:+.1f} ps (I-path decks {(predicted + rise_late) * 1e12:+.2f} ps), "
               f"{tile['balance_skew'] * 1e12:+.2f} ps from where both kinds balance")
    bench.note(f"nominal sampler's null in the tile: {(tile['null'] - deviation) * 1e12:+.2f} ps")

    # settling on the model
    fit = model_fit(bench, band, tile, lsb_hz, trim_curve, rise_late, balance_trim)
    model = settle(bench, fit)
    for key, value in model.items():
        bench.note(f"model {key}: {value}")

    # the transistor window: the settled trim, the settled level WINDOW_WALK LSB high (or the held level), the ring
    # from its held levels and the first injection on the settled offset
    start_level = model["level"] + WINDOW_WALK
    if args.hold_level is not None:
        start_level = args.hold_level
        bench.held = True
        bench.note(f"window held at level {start_level:.3f} in the tracking gear, {start_level - exact:+.1f} LSB "
                   f"from the preset's code")
    stop_start = START_DELAY + START_SPAN
    probe_run = bench.whole(band, start_level, lsb_hz, model["trim"], worst_skew_seed, worst_offset_seed,
                            START_DELAY, stop_start, False, "start", rise_late)
    # the model's offset counts from zero correction, the free-running crossing from the centre
    delay = bench.aligned_delay(probe_run, START_DELAY, model["offset_ps"] * 1e-12 + tile["zero"])
    bench.note(f"first reference edge at {delay * 1e9:.4f} ns")
    stop = delay + (WINDOW_CYCLES + STEP_CYCLES + 0.25) / bench.fref
    step_at = delay + (WINDOW_CYCLES + 0.3) / bench.fref
    data = bench.whole(band, start_level, lsb_hz, model["trim"], worst_skew_seed, worst_offset_seed, delay, stop,
                       True, "whole", rise_late, (step_at, STEP_PS * 1e-12))
    figures = bench.window(data, tile["beta"])
    # the edges are a note for the skew bench, so a window without injections still gives its figures
    try:
        timing = bench.reference_timing(data)
        bench.note(f"window's last {SPUR_CYCLES} cycles: Q {timing['q_late'] * 1e12:+.2f} ps from a quarter period "
                   f"behind I at the pads, x high {timing['x_high'] * 1e12:.2f} ps, injection centre "
                   f"{timing['inj_after_rise'] * 1e12:.2f} ps after I rising and "
                   f"{timing['inj_after_fall'] * 1e12:.2f} ps after I falling at the pad")
    except ValueError as error:
        bench.note(f"reference timing not read: {error}")
    transistors = bench.step(data, step_at)
    expected = model_step(bench, fit)
    bench.note("step response, transistors: " + ", ".join(f"{value:.3f}" for value in transistors[:STEP_INJECTIONS]))
    bench.note("step response, model: " + ", ".join(f"{value:.3f}" for value in expected[:STEP_INJECTIONS]))
    for key, value in figures.items():
        bench.note(f"window {key}: {value}")

    print(f"locked = {int(model['settled'] and figures['window_locked'])}")
    print(f"window_beta = {figures['beta']:.3f}")
    if "mean_ps" in figures:
        # the run holds the worst sampler seed; take its deviation from the seeds' mean null out and put the
        # 3-sigma back, of either sign
        nominal = figures["mean_ps"] - deviation * 1e12
        for label, key in (("the phase the injections meet", "met_ps"), ("the crossing that the short pins",
                                                                           "pinned_ps")):
            bench.note(f"at {label}, for comparison: mean {figures[key]:+.2f} ps, phase error "
                       f"{abs(figures[key] - deviation * 1e12) + sigma3 * 1e12:.3f} ps")
        print(f"phase_err_ps = {abs(nominal) + sigma3 * 1e12:.3f}")
        print(f"spur_inj_dbc = {figures['spur_inj_dbc']:.2f}")
        print(f"spur_half_dbc = {figures['spur_half_dbc']:.2f}")
        print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"step_err_pct = {step_error(expected, transistors, STEP_INJECTIONS):.2f}")
    for name, (wall, cpu) in bench.cpu.items():
        bench.note(f"run {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    ended = os.times()
    children = ended.children_user + ended.children_system - started.children_user - started.children_system
    bench.note(f"CPU of every simulation of this point: {children:.1f} s")


if __name__ == "__main__":
    main()
