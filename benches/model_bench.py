#!/usr/bin/env python3
"""model bench: the blocks measured on transistors at the corner, then the noise budget and the tracking loop."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import logic_bench  # noqa: E402
import measure  # noqa: E402
import noise_budget as budget  # noqa: E402
from tile import BAND_TABLE, CODE_BITS, RATIO, SimulationFailed, Tile, band_walk, waves  # noqa: E402

INJECTION_RATIO = RATIO // 2
BANDS = 32
MID_CODE = 1 << (CODE_BITS - 1)
TOP_CODE = (1 << CODE_BITS) - 1
GAIN = 1
DAC_SPAN = 64
TRIM_MID = 64

# cold start on the chip model: four of the logic bench's ring start phases, and the DAC's share of a band's
# frequency an LSB at each gain select in model/sv/idac_bands.sv, which the fitted gain at GAIN scales
COLD_PHASES = logic_bench.PHASES[::4]
MODEL_LSB_SHARES = (1.5e-4, 2.5e-4, 3.5e-4, 4.5e-4)
MODEL_LSB_SHARE = MODEL_LSB_SHARES[1]
COLD_STEP = re.compile(r"^track_step (\d+) reach (\d+) tracking ([01])$", re.MULTILINE)
COLD_GAIN = re.compile(r"^lock_us .* gain (\d) ", re.MULTILINE)

# The logic's tracking step is in 2^-10 LSB of the gain it chose. The bandwidth is judged by its distance from
# the specification's 0.5 to 2 MHz geometric middle when the cold starts chose different steps.
FRAC_BITS = 10
BANDWIDTH_MIDDLE_HZ = 1e6
# A decision is read half a reference cycle after its injection and reaches the code at the next edge.
DECISION_DELAY = 3

KICKS = 20
KICK_SPACING = 3
# Shifts of up to about 1.3 ps at tt, well above the crossings' numerical noise at 200 steps a period
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
INJECTIONS = 24
INJECTION_SPACING = 2.5
INJECTION_SEED = 1
SETTLE_PERIODS = 5
BIAS_POINTS = 16
STEPS_PER_PERIOD = 200
CORRECTION_STEPS_PER_PERIOD = 100
JITTER_BAND = (1e4, 1e8)
# the plan's jitter target: the sampler linearised there gives the extra 1 ps prints
BUDGETED_JITTER = 1e-12
EDGE = 20e-12
# ngspice runs side by side within a point, each one thread
WORKERS = 3
# a band's frequency share an LSB that the run-ahead guesses with before it has fitted one (tt: 3.6e-4 at 4.7 GHz,
# 3.7e-4 at 3.2 GHz)
GUESS_LSB_SHARE = 3.6e-4

# the phase outputs' buffers into their loads, and the sampler's input gates on the even phases
PHASE_LOADS = """Xb0 p0 ck0 vdd 0 outbuf
Xb1 p1 ck_div vdd 0 outbuf
Xb2 p2 ck90 vdd 0 outbuf
Xb3 p3 d3 vdd 0 outbuf
Xb4 p4 ck180 vdd 0 outbuf
Xb5 p5 d5 vdd 0 outbuf
Xb6 p6 ck270 vdd 0 outbuf
Xb7 p7 d7 vdd 0 outbuf
C0 ck0 0 10f
C90 ck90 0 10f
C180 ck180 0 10f
C270 ck270 0 10f
Cd3 d3 0 10f
Cd5 d5 0 10f
Cd7 d7 0 10f
Cdiv ck_div 0 2f
Ns0 0 p0 0 0 nmos_rvt l=20n nfin=2
Ns2 0 p2 0 0 nmos_rvt l=20n nfin=2
Ns4 0 p4 0 0 nmos_rvt l=20n nfin=2
Ns6 0 p6 0 0 nmos_rvt l=20n nfin=2
"""

# the sampler's gates on the pulse generator's outputs
PULSE_LOADS = """Nli1 0 inj 0 0 nmos_rvt l=20n nfin=16
Nli2 vdd inj vdd vdd pmos_rvt l=20n nfin=2
Nls1 0 smp 0 0 nmos_rvt l=20n nfin=2
Nls2 vdd smp vdd vdd pmos_rvt l=20n nfin=4
Nlt1 0 stb 0 0 nmos_rvt l=20n nfin=1
Nlt2 vdd stb vdd vdd pmos_rvt l=20n nfin=3
"""

RING = "Xring {inj} ring_en ictl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring"
PHASES = " ".join(f"v(p{index})" for index in range(8))


class Bench(Tile):
    def oscillator(self, band, code, gain):
        """The ring on its DAC and bias with its phase loads, without the divider and sampler behind them.

        Leaving those out halves the devices of every frequency run. The divider's kick through p1's buffer is
        then missing, which moved the period by about 0.5 ps every fourth cycle in the whole oscillator.
        """
        levels = {**self.bits("band", band, 5), **self.bits("code", code, CODE_BITS), **self.bits("gain", gain, 2),
                  "bias_en": 1}
        # Without the divider and sampler the direct operating point failed at tt on the bias's start-up node
        # (band 17); gmin stepping finds it.
        return f"""
.options noopiter
.include {self.netlist}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Ven en_src 0 PWL(0 0 50p 0 70p {self.vdd})
Ren en_src ring_en 100
Xbias iref bias_en vdd 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 0 gain0 gain1 band3 band4 iref ictl vdd 0 idac
{RING.format(inj=0)}
{PHASE_LOADS}"""

    def search(self, frequency, note):
        """Band, code and DAC gain (Hz an LSB) for a free-running 16 f_ref, from mid-code runs and one more code;
        frequency(band, code) gives a run's result."""
        target = self.fout
        low, high, seen = 0, BANDS - 1, {}
        while low < high:
            band = (low + high) // 2
            seen[band] = frequency(band, MID_CODE)
            if seen[band] < target:
                low = band + 1
            else:
                high = band
        if low not in seen:
            seen[low] = frequency(low, MID_CODE)
        for band in sorted(seen):
            note(f"band {band} at mid-code: {seen[band] / 1e9:.4f} GHz")
        # The nearer band at mid-code first. Where the bands are out of order at a coarse step its DAC may not
        # reach the target, and the walk steps on to the neighbour.
        first = min((band for band in (low - 1, low, low + 1) if band in seen),
                    key=lambda band: abs(seen[band] - target))
        placed = band_walk(frequency, first, target, DAC_SPAN, note, seen)
        note(f"band {placed['band']}, code {placed['code']:.1f}, DAC gain {placed['lsb_hz'] / 1e6:.4f} MHz an LSB")
        return {**placed, "seen_mid_hz": dict(seen)}

    def place(self, pool):
        """search() on runs in pool, with the runs it will most likely ask for next started ahead.

        The search is played on the results so far and guesses for the rest, and the first WORKERS runs it asks
        for that have no result run side by side. Only the runs that the search itself asks for reach it, so its
        bands, code and gain are the serial search's, and a guess that was wrong costs one wasted run. The first
        run goes alone: the corners move the band table by up to a factor of two from tt (band 15 at 2.26 GHz at
        ss_cold), so guesses before a result would mostly be wasted, and a slow band's run is long.
        """
        known, running = {}, {}
        while True:
            wanted = [run for run in plan(self.search, known) if run not in known]
            if not wanted:
                break
            for run in wanted[:WORKERS if known else 1]:
                if sum(not future.done() for future in running.values()) >= WORKERS:
                    break
                if run not in running:
                    running[run] = pool.submit(self.frequency, *run, GAIN, step="2p")
            known[wanted[0]] = running.pop(wanted[0]).result()
        return self.search(lambda band, code: known[(band, code)], self.note)

    def dac(self, band, code, pool):
        """ictl at the code and 16 LSB above, and the noise of bias and DAC on ictl (V^2/Hz); the two runs side by
        side in pool."""
        def deck(value, noise):
            levels = {**self.bits("band", band, 5), **self.bits("code", value, CODE_BITS),
                      **self.bits("gain", GAIN, 2), "bias_en": 1}
            analysis = "noise v(ictl) vprobe dec 5 1e3 1e11\nsetplot noise1\nwrdata dac_noise.dat onoise_spectrum" \
                if noise else ""
            return f"""
.options sparse
.include {self.netlist}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Xbias iref bias_en vdd 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 0 gain0 gain1 band3 band4 iref ictl vdd 0 idac
* the gates of the ring's and the pulse generator's headers on ictl
Nheaders vdd ictl vdd vdd pmos_rvt l=20n nfin=1320
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k noisy=0
.control
set sqrnoise
op
print v(ictl)
{analysis}
.endc"""

        def ictl(value, noise, name):
            log = self.spice(name, deck(value, noise))
            found = re.search(r"^v\(ictl\)\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not found:
                raise SimulationFailed(f"{name}: no ictl in the log")
            return float(found.group(1))

        runs = [pool.submit(ictl, value, noise, name)
                for value, noise, name in ((code, True, "dac"), (min(code + 16, TOP_CODE), False, "dac_step"))]
        values = [run.result() for run in runs]
        data = numpy.loadtxt(self.folder / "dac_noise.dat", ndmin=2)
        step = (values[1] - values[0]) / (min(code + 16, TOP_CODE) - code)
        if step >= 0:
            raise SimulationFailed("ictl does not fall as the code rises")
        return values[0], step, data[:, 0], data[:, 1]

    def core(self, band, ictl):
        levels = self.bits("band", band, 5)
        return f"""
.include {self.netlist}
{self.sources(levels)}
Vdd vdd 0 {self.vdd}
Victl ictl 0 {ictl}
Ven en_src 0 PWL(0 0 50p 0 70p {self.vdd})
Ren en_src ring_en 100
{PHASE_LOADS}"""

    def step(self, period, steps=STEPS_PER_PERIOD, most=None):
        return period / steps if most is None else min(period / steps, most)

    def kicks(self, band, ictl, period):
        """Charge kicks into p0 at phases spread over the period, one every KICK_SPACING periods."""
        start = 0.5e-9 + SETTLE_PERIODS * period
        times = start + numpy.arange(KICKS) * KICK_SPACING * period + (numpy.arange(KICKS) + 0.5) / KICKS * period
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        points = ["0 0"] + [f"{moment:.6e} 0 {moment + KICK_WIDTH / 2:.6e} {peak:.6e} {moment + KICK_WIDTH:.6e} 0"
                            for moment in times]
        stop = times[-1] + KICK_SPACING * period
        step = self.step(period)
        deck = self.core(band, ictl) + f"""
{RING.format(inj=0)}
Ikick 0 p0 PWL({' '.join(points)})
{self.ring_ic()}
.tran {step:.3e} {stop:.5e} 0 {step:.3e}
{waves("isf", PHASES)}"""
        self.spice("isf", deck)
        data = measure.read_wrdata(self.folder / "isf.dat", ["time"] + [f"v(p{index})" for index in range(8)])
        return data, times + KICK_WIDTH / 2

    def injections(self, band, ictl, period):
        """Single injections through the pulse generator into the free-running ring, INJECTION_SPACING periods
        and a share of a period drawn from a fixed seed apart.

        Each injection moves the ring, so evenly spaced phases would not stay even: a step of T/24 a time locked
        every injection onto the same phase at tt. Steps drawn uniformly over the period give phases that are
        uniform over the period whatever the corrections are.
        """
        start = 0.5e-9 + SETTLE_PERIODS * period
        gaps = INJECTION_SPACING + numpy.random.default_rng(INJECTION_SEED).random(INJECTIONS)
        rises = start + (numpy.cumsum(gaps) - gaps[0]) * period
        points = ["0 0"]
        for moment in rises:
            points += [f"{moment:.6e} 0", f"{moment + EDGE:.6e} {self.vdd}", f"{moment + 1.5 * period:.6e} {self.vdd}",
                       f"{moment + 1.5 * period + EDGE:.6e} 0"]
        stop = rises[-1] + 3 * period
        # The injection run stopped on "Timestep too small" at ff_cold, 3.2 GHz, with steps of 3.1 ps.
        step = self.step(period, CORRECTION_STEPS_PER_PERIOD, 2e-12)
        deck = self.core(band, ictl) + f"""
{RING.format(inj="inj")}
Vx x_src 0 PWL({' '.join(points)})
Rx x_src x 200
Vpen pen 0 {self.vdd}
Xpulse x pen ictl band0 band1 band2 inj smp stb vdd 0 pulsegen
{PULSE_LOADS}
{self.ring_ic()}
.tran {step:.3e} {stop:.5e} 0 {step:.3e}
{waves("correction", "v(p0) v(p4) v(inj)")}"""
        self.spice("correction", deck)
        data = measure.read_wrdata(self.folder / "correction.dat", ["time", "v(p0)", "v(p4)", "v(inj)"])
        centres = measure.pulse_centres(data["time"], data["v(inj)"], self.vdd / 2)
        if len(centres) != INJECTIONS:
            raise SimulationFailed(f"correction run: {len(centres)} injections, not {INJECTIONS}")
        return data, centres

    def node_noise(self, band, ictl, levels, index):
        """Noise current into p0 (A^2/Hz) with every ring node held at one point of the cycle."""
        holds = "\n".join(f"Vh{node} p{node} 0 dc {level:.6f}" for node, level in enumerate(levels))
        deck = f"""
.options sparse
.include {self.netlist}
{self.sources(self.bits("band", band, 5))}
Vdd vdd 0 {self.vdd}
Victl ictl 0 {ictl}
Vren ring_en 0 {self.vdd}
{RING.format(inj=0)}
{PHASE_LOADS}
{holds}
Hsense sense 0 Vh0 1
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k noisy=0
.control
set sqrnoise
noise v(sense) vprobe dec 5 1e3 1e11
setplot noise1
wrdata bias{index}.dat onoise_spectrum
.endc"""
        self.spice(f"bias{index}", deck)
        data = numpy.loadtxt(self.folder / f"bias{index}.dat", ndmin=2)
        return data[:, 0], data[:, 1]

    def path_noise(self):
        """Input-referred noise (V^2/Hz) of the I receiver and the XOR held at their trip point."""
        trim = self.bits("t", TRIM_MID, 7)
        deck = f"""
.options sparse
.include {self.netlist}
{self.sources(trim)}
Vdd vdd 0 {self.vdd}
Vin in_src 0 dc 0 ac 1
Rin in_src ref_i 50 noisy=0
Xrx_i ref_i ri t0 t1 t2 t3 t4 t5 t6 vdd 0 rx
Xck ri ck_ref vdd 0 outbuf
* Q stands still while I's edge passes
Vq rq 0 {self.vdd}
Xxor ri rq x vdd 0 xor2
* the pulse generator's input inverter
Nxp xn x vdd vdd pmos_rvt l=20n nfin=3
Nxn xn x 0 0 nmos_rvt l=20n nfin=3
.control
set sqrnoise
dc vin 0 {self.vdd} 0.0005
meas dc trip when v(x)={self.vdd / 2} cross=1
alter vin dc = $&trip
noise v(x) vin dec 5 1e3 1e11
setplot noise1
wrdata path_noise.dat inoise_spectrum
.endc"""
        self.spice("path", deck)
        data = numpy.loadtxt(self.folder / "path_noise.dat", ndmin=2)
        return data[:, 0], data[:, 1]


def guess(known, band, code):
    """A free-running frequency for the run-ahead: the band's mid-code run or the band table scaled by the nearest
    band that has run, moved by an LSB's share of it that a run of another code gave, or GUESS_LSB_SHARE."""
    mids = {number: value for (number, at), value in known.items() if at == MID_CODE and value > 0}
    if band in mids:
        base = mids[band]
    elif mids:
        nearest = min(mids, key=lambda number: (abs(number - band), number))
        base = BAND_TABLE[band] * mids[nearest] / BAND_TABLE[nearest]
    else:
        base = BAND_TABLE[band]
    shares = [(value / mids[number] - 1) / (at - MID_CODE) for (number, at), value in known.items()
              if at != MID_CODE and number in mids and value > 0]
    share = shares[-1] if shares else GUESS_LSB_SHARE
    return base * (1 + share * (code - MID_CODE))


def plan(search, known):
    """The (band, code) runs that search(frequency, note) asks for, in order, played on the known results and
    guesses for the rest; the first run without a result is the one the search needs next."""
    asked = []

    def frequency(band, code):
        asked.append((band, code))
        return known[(band, code)] if (band, code) in known else guess(known, band, code)

    try:
        search(frequency, lambda text: None)
    except (SimulationFailed, ValueError):
        pass
    return asked


def ring_crossings(data):
    difference = data["v(p0)"] - data["v(p4)"]
    return measure.crossings(data["time"], difference, 0.0, "rise")


def measure_blocks(bench):
    """Every fit the model takes, measured on transistors at the bench's corner; a dict of plain numbers."""
    # The path noise runs beside the kicks, and the bias points' noise runs beside the injections, which are
    # placed on the period that the kicks measure. With the injections on the target period instead, the fitted
    # beta moved from 0.68 to 0.79 at tt, 300 MHz, so they wait for the kicks.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        placed = bench.place(pool)
        band, code = placed["band"], int(round(placed["code"]))
        ictl, ictl_per_lsb, dac_frequency, dac_psd = bench.dac(band, code, pool)
        period_guess = 1.0 / bench.fout
        # Every run goes through the pool, which a wrong guess of the band search may still hold a run in.
        kicked = pool.submit(bench.kicks, band, ictl, period_guess)
        path = pool.submit(bench.path_noise)
        data, kick_times = kicked.result()
        return fits(bench, placed, ictl, ictl_per_lsb, dac_frequency, dac_psd, data, kick_times, path, pool)


def fits(bench, placed, ictl, ictl_per_lsb, dac_frequency, dac_psd, data, kick_times, path, pool):
    """measure_blocks' fits from the kick run, with the injection run in pool beside the bias points' noise runs,
    which take the pool's other workers."""
    band = placed["band"]
    period_guess = 1.0 / bench.fout
    crossings = ring_crossings(data)
    crossings = crossings[crossings > 0.5e-9 + 2 * period_guess]
    start, period, shifts, phases = budget.step_fit(crossings, kick_times, 0.0, 1.05 * period_guess)
    isf = shifts / KICK_CHARGE
    injected = pool.submit(bench.injections, band, ictl, period)

    # bias points: the ring's node voltages over one undisturbed period before the first kick
    reference = crossings[crossings < kick_times[0] - 2 * period][-1]
    grid = numpy.arange(BIAS_POINTS) / BIAS_POINTS
    levels = [[float(numpy.interp(reference + phase * period, data["time"], data[f"v(p{node})"]))
               for node in range(8)] for phase in grid]
    noises = [pool.submit(bench.node_noise, band, ictl, level, index) for index, level in enumerate(levels)]
    flicker, white = [], []
    for noise in noises:
        noise_frequency, psd = noise.result()
        parts = budget.flicker_white(noise_frequency, psd)
        flicker.append(parts[0])
        white.append(parts[1])

    data, centres = injected.result()
    crossings = ring_crossings(data)
    crossings = crossings[crossings > 0.5e-9 + 2 * period]
    _, injected_period, corrections, injection_phases = budget.step_fit(crossings, centres, 0.3 * period,
                                                                         1.1 * period)
    error, corr = budget.correction(injection_phases, corrections, injected_period)
    zero, beta = budget.zero_crossing(error, corr, 0.0, period / 4)
    wrapped = numpy.where(error < 0, error + injected_period, error)
    zero_fall, beta_fall = budget.zero_crossing(wrapped, corr, injected_period / 2, period / 4)
    il_slow, il_fast = budget.locking_range(error, corr, zero, injected_period, INJECTION_RATIO)

    path_frequency, path_psd = path.result()
    return {"fref_hz": bench.fref, "fout_hz": bench.fout, "band": band, "code": placed["code"],
            "lsb_hz": placed["lsb_hz"], "f_mid_hz": placed["f_mid_hz"], "f_other_hz": placed["f_other_hz"],
            "seen_mid_hz": placed["seen_mid_hz"],
            "other_code": placed["other_code"], "ictl_v": ictl, "ictl_per_lsb_v": ictl_per_lsb,
            "period_s": period, "isf_phase": phases.tolist(), "isf_s_per_c": isf.tolist(),
            "bias_phase": grid.tolist(), "flicker_a2": flicker, "white_a2_hz": white,
            "dac_frequency": dac_frequency.tolist(), "dac_psd": dac_psd.tolist(),
            "path_frequency": path_frequency.tolist(), "path_psd": path_psd.tolist(),
            "error_s": error.tolist(), "correction_s": corr.tolist(), "beta": beta, "beta_fall": beta_fall,
            "zero_s": zero, "zero_fall_s": zero_fall - injected_period / 2, "il_slow": il_slow, "il_fast": il_fast,
            "span": span(il_slow, beta), "vdd": bench.vdd}


def span(il_slow, beta):
    """The error in cycles at which the ring model's correction stops growing, so that its locking range with the
    ring slow (beta span over 8 ring cycles an injection) is the transistors'."""
    if not beta > 0 or not il_slow > 0:
        raise ValueError(f"no span from a locking range of {il_slow} and beta {beta}")
    return min(INJECTION_RATIO * il_slow / beta, 0.25)


def fit_parameters(folder, header, netlist, vdd, fref):
    """The model's fits at one corner and reference, from transistor runs in folder."""
    bench = Bench(folder, header, netlist, vdd, fref)
    return measure_blocks(bench)


def band_table(seen, band, f_mid_hz):
    """(lowest band's frequency, ratio a band) of a geometric band table through the probed bands' mid-code
    frequencies, anchored at the chosen band."""
    bands = sorted(seen)
    if len(bands) < 2 or any(seen[probed] <= 0 for probed in bands):
        raise ValueError("a band table needs two probed bands of positive frequency")
    ratio = math.exp(numpy.polyfit(bands, numpy.log([seen[probed] for probed in bands]), 1)[0])
    if ratio <= 1:
        raise ValueError(f"the probed bands do not rise (ratio {ratio:.4f} a band)")
    return f_mid_hz / ratio ** band, ratio


def cold_step(text):
    """The tracking step a cold start's logic took, in LSB of the fitted DAC gain (GAIN), from the testbench's
    lines; a start that never reached the tracking gear, or a missing line, fails."""
    steps, gains = COLD_STEP.findall(text), COLD_GAIN.findall(text)
    if len(steps) != 1 or len(gains) != 1:
        raise logic_bench.BenchFailed("cold start: no single track_step and gain line")
    step, _, tracking = steps[0]
    if tracking != "1" or int(step) == 0:
        raise logic_bench.BenchFailed("cold start: the logic never reached the tracking gear")
    return int(step) / 2.0 ** FRAC_BITS * MODEL_LSB_SHARES[int(gains[0])] / MODEL_LSB_SHARES[GAIN]


def cold_start(folder, fit):
    """Reset release to lock (us) of the logic around the chip model, with its band table, DAC gain,
    correction per injection and locking range fitted at this corner, and the tracking steps the logic took.
    The time is the worst of COLD_PHASES, or None when a start did not lock within the testbench's 15 us, which is
    a result and not a failed simulation."""
    low_hz, ratio = band_table(fit["seen_mid_hz"], fit["band"], fit["f_mid_hz"])
    scale = fit["lsb_hz"] / fit["f_mid_hz"] / MODEL_LSB_SHARE
    folder = pathlib.Path(folder)
    binary = folder / "logic_tb.vvp"
    sources = [logic_bench.ROOT / "tests/logic_tb.sv", *sorted((logic_bench.ROOT / "model/sv").glob("*.sv")),
               *(logic_bench.ROOT / path for path in logic_bench.RTL)]
    logic_bench.compile_bench(folder, "logic_tb", sources, binary)
    arguments = [["+scenario=cold", f"+fref={fit['fref_hz']}", f"+phase={phase}", f"+band_low_hz={low_hz}",
                  f"+band_ratio={ratio}", f"+lsb_scale={scale}", f"+beta={fit['beta']}", f"+span={fit['span']}"]
                 for phase in COLD_PHASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        texts = list(pool.map(lambda plusargs: logic_bench.simulate(binary, plusargs), arguments))
    times, steps = [], []
    for phase, text in zip(COLD_PHASES, texts):
        (folder / f"cold_{phase:+.4f}.log").write_text(text)
        _, microseconds = logic_bench.lock_time(text)
        steps.append(cold_step(text))
        if microseconds is None:
            print(f"* the chip model's cold start from ring phase {phase:.4f} did not lock within 15 us")
        times.append(microseconds)
    return logic_bench.worst_lock(times), steps


def sources(fit, frequency):
    """Timing noise densities (s^2/Hz) of each source before the loop, as (name, kind, density); kind is "ring"
    for noise that moves the ring's own period and "injection" for noise on the injection instant."""
    fout, rate = fit["fout_hz"], 2 * fit["fref_hz"]
    isf = budget.periodic(fit["isf_phase"], fit["isf_s_per_c"], fit["bias_phase"])
    white, flicker = budget.ring_spectrum(frequency, isf, numpy.array(fit["flicker_a2"]),
                                          numpy.array(fit["white_a2_hz"]))
    dac_v = numpy.interp(frequency, fit["dac_frequency"], fit["dac_psd"])
    hz_per_volt = fit["lsb_hz"] / fit["ictl_per_lsb_v"]
    dac = budget.frequency_noise(frequency, dac_v * (hz_per_volt / fout) ** 2)
    quantisation = budget.frequency_noise(frequency, budget.sigma_delta(frequency, fit["fref_hz"])
                                          * (fit["lsb_hz"] / fout) ** 2)

    # receiver and XOR: their input-referred noise over the input edge's slope; the white part taken over the
    # edge's bandwidth and folded into the injection rate's band
    slope = fit["vdd"] / EDGE
    path_frequency = numpy.array(fit["path_frequency"])
    path_psd = numpy.array(fit["path_psd"])
    path_flicker, path_white = budget.flicker_white(path_frequency, path_psd, 1e8, 1e9)
    edge_band = 0.35 / EDGE * math.pi / 2
    path = (path_flicker / frequency) / slope ** 2 + budget.sampled_white(path_white * edge_band / slope ** 2, rate,
                                                                            frequency)

    # the pulse generator's replica stages, as a quarter period of the ring's own white noise
    diffusion = budget.NODES * float(numpy.mean(isf ** 2 * numpy.array(fit["white_a2_hz"]))) / 2
    pulse = budget.sampled_white(diffusion * fit["period_s"] / 4, rate, frequency)
    return [("ring, white", "ring", white), ("ring, flicker", "ring", flicker), ("bias and DAC", "ring", dac),
            ("sigma-delta", "ring", quantisation), ("receiver and XOR", "injection", path),
            ("pulse generator", "injection", pulse)]


def evaluate(fit, step, sigma=BUDGETED_JITTER):
    """Jitter, its parts, and the tracking loop's bandwidth and peaking, with a tracking step of step LSB (of the
    fitted DAC gain) a decision and the sampler linearised at an rms error of sigma (s), or, when sigma is None, at
    the rms error that the budget itself gives at the sampler's input: every source integrated over the whole
    band up to half the injection rate, solved together with the loop it linearises."""
    if not step > 0:
        raise budget.BudgetFailed(f"a tracking step of {step} LSB")
    rate = 2 * fit["fref_hz"]
    frequency = numpy.geomspace(1e3, 0.49 * rate, 800)
    parts = sources(fit, frequency)
    seconds_per_lsb = fit["lsb_hz"] / fit["fout_hz"] ** 2

    def at(rms):
        gain = budget.bang_bang_gain(rms) * step * INJECTION_RATIO * seconds_per_lsb
        ring, reference, tracking = budget.loop(frequency, rate, fit["beta"], gain, DECISION_DELAY)
        shaped = [(name, density * numpy.abs(ring if kind == "ring" else reference) ** 2)
                  for name, kind, density in parts]
        total = sum(density for _, density in shaped)
        return budget.integrate(frequency, total, *JITTER_BAND), shaped, tracking, \
            budget.integrate(frequency, total, frequency[0], frequency[-1])

    def excess(log_rms):
        return at(math.exp(log_rms))[3] - math.exp(log_rms)

    if sigma is None:
        low, high = math.log(1e-16), math.log(1e-9)
        if excess(low) * excess(high) > 0:
            raise budget.BudgetFailed("no rms error at which the linearised loop gives that error")
        for _ in range(80):
            middle = (low + high) / 2
            if excess(middle) * excess(low) > 0:
                low = middle
            else:
                high = middle
        sigma = math.exp((low + high) / 2)
    jitter, shaped, tracking, _ = at(sigma)
    bw, peaking = budget.bandwidth(frequency, tracking)
    figures = {"jitter_ps": jitter * 1e12, "bw_mhz": bw / 1e6, "peaking_db": peaking, "sigma_e_ps": sigma * 1e12}
    for name, density in shaped:
        key = "jitter_" + re.sub(r"[^a-z]+", "_", name.lower()).strip("_") + "_ps"
        figures[key] = budget.integrate(frequency, density, *JITTER_BAND) * 1e12
    return figures, frequency, shaped


def worst(results):
    """Of (figures, ...) evaluated at each step the logic took: the largest jitter and peaking, and the bandwidth
    farthest from BANDWIDTH_MIDDLE_HZ by ratio, with the spread of the bandwidths."""
    if not results:
        raise budget.BudgetFailed("no tracking step to evaluate")
    figures = [result[0] for result in results]
    bandwidths = [entry["bw_mhz"] for entry in figures]
    chosen = dict(max(figures, key=lambda entry: entry["jitter_ps"]))
    chosen["peaking_db"] = max(entry["peaking_db"] for entry in figures)
    chosen["bw_mhz"] = max(bandwidths, key=lambda value: abs(math.log(value * 1e6 / BANDWIDTH_MIDDLE_HZ)))
    chosen["bw_low_mhz"], chosen["bw_high_mhz"] = min(bandwidths), max(bandwidths)
    return chosen


def plot(path, fit, frequency, shaped):
    """Phase noise of each source at the output; needs matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    scale = (2 * math.pi * fit["fout_hz"]) ** 2 / 2
    for name, density in shaped:
        axes.semilogx(frequency, 10 * numpy.log10(numpy.maximum(density * scale, 1e-30)), label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(*JITTER_BAND)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, fref = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FREF"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set")
    except ValueError as error:
        sys.exit(f"model: {error}")

    started = os.times()
    bench = Bench(folder, header, netlist, vdd, fref)
    try:
        fit = measure_blocks(bench)
        lock_us, steps = cold_start(folder, fit)
        results = [evaluate(fit, step, None) for step in sorted(set(steps))]
        figures = worst(results)
        _, frequency, shaped = max(results, key=lambda result: result[0]["jitter_ps"])
        at_budget = worst([evaluate(fit, step) for step in sorted(set(steps))])
    except (SimulationFailed, budget.BudgetFailed, logic_bench.BenchFailed, ValueError) as error:
        sys.exit(f"model: {error}")

    isf = numpy.array(fit["isf_s_per_c"])
    lines = {"jitter_ps": figures["jitter_ps"], "bw_mhz": figures["bw_mhz"], "peaking_db": figures["peaking_db"],
             "bw_low_mhz": figures["bw_low_mhz"], "bw_high_mhz": figures["bw_high_mhz"],
             "track_step_lsb": min(steps), "track_step_high_lsb": max(steps), "span": fit["span"],

             "il_range_pct": 100 * min(fit["il_slow"], fit["il_fast"]),
             "il_slow_pct": 100 * fit["il_slow"], "il_fast_pct": 100 * fit["il_fast"],
             "beta": fit["beta"], "beta_fall": fit["beta_fall"], "zero_ps": 1e12 * fit["zero_s"],
             "zero_fall_ps": 1e12 * fit["zero_fall_s"], "sigma_e_ps": figures["sigma_e_ps"],
             "band": fit["band"], "code": fit["code"], "dac_lsb_mhz": fit["lsb_hz"] / 1e6,
             "band_mid_ghz": fit["f_mid_hz"] / 1e9, "band_other_ghz": fit["f_other_hz"] / 1e9,
             "ring_free_ghz": 1e-9 / fit["period_s"], "ictl_mv_per_lsb": 1e3 * fit["ictl_per_lsb_v"],
             "isf_max_ps_per_fc": 1e-3 * float(numpy.max(numpy.abs(isf))),
             "isf_mean_ps_per_fc": 1e-3 * float(numpy.mean(isf))}
    lines.update({key: value for key, value in figures.items() if key.startswith("jitter_") and key != "jitter_ps"})
    lines.update({"jitter_1ps_ps": at_budget["jitter_ps"], "bw_1ps_mhz": at_budget["bw_mhz"],
                  "peaking_1ps_db": at_budget["peaking_db"]})
    if lock_us is not None:
        lines["lock_us"] = lock_us
    for key, value in lines.items():
        print(f"{key} = {value:.6g}")
    for name, values in (("isf", zip(fit["isf_phase"], fit["isf_s_per_c"])),
                         ("correction", zip(fit["error_s"], fit["correction_s"]))):
        print(f"* {name}: " + ", ".join(f"{first:.4g} {second:.4g}" for first, second in values))

    plot_path = env.get("MODEL_PLOT")
    if plot_path:
        try:
            plot(plot_path, fit, frequency, shaped)
        except ImportError:
            print("* no matplotlib here: the phase noise plot was not drawn")
    ended = os.times()
    cpu = ended.children_user + ended.children_system - started.children_user - started.children_system
    for name, (wall, used) in bench.cpu.items():
        print(f"* run {name}: {wall:.1f} s wall, {used:.1f} s CPU")
    print(f"* CPU of every simulation of this point: {cpu:.1f} s")


if __name__ == "__main__":
    main()
