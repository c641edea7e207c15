#!/usr/bin/env python3
"""codes bench: runts, forwarded I/Q order and ck0's phase step as band and DAC codes change, at one corner."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clock_edges  # noqa: E402
import measure  # noqa: E402
import tile  # noqa: E402

# idac, written here alone; the retimed idac takes x between k1 and iref
DAC = "Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1 band3 band4 iref ictl vdd 0 idac"

# Band 15 to 16 flips all five band bits and both coarse current bits, 255 to 256 all nine DAC bits, and the
# dither toggles idac's own dither leg at code 255, as the tracker's sigma-delta does between 255 and 256.
BANDS = (16, 15)
CODES = (255, 256)
GAIN = 1
CHANGES = 16
KINDS = ("dac", "band", "dither")
PARK_KINDS = ("dac", "band")
# Two decks run at once and the third when one of them ends.
WORKERS = 2
SHARE = 0.35
EDGE = 20e-12
STEP = tile.MAX_STEP
RESET_END = 0.3e-9
# The first change waits for the window before it, 4.5 ring periods from a period after the ring starts. At
# ss_cold band 16 runs at 2.46 GHz, where 1.4 ns left too few crossings before it.
FIRST_CHANGE = 1.4e-9
# The ring's period settles about 1.2 ns after a band step (ictl behind idac's decoupling), so the first run
# holds each band for that and PERIOD_FIT more and fits the last PERIOD_FIT of each. 2 ns holds 4.6 cycles of
# the slowest of these rings, band 15 at ss_cold (2.3 GHz at code 255), where 1 ns held two.
PERIOD_FIT = 2e-9
PERIOD_RUN = 1.2e-9 + PERIOD_FIT
FIRST_RUN_CARRIES = (PERIOD_RUN, PERIOD_RUN + 1.8e-9)
FIRST_RUN_BAND = FIRST_RUN_CARRIES[1] + 1.8e-9
# x's period is a whole number of band 16's ring periods and three sixteenths, the fewest that keep f_ref within
# 300 MHz, plus the mean phase hit of a DAC carry, so successive carries land three sixteenths of a ring cycle
# apart and 16 of them on every sixteenth. A step of one sixteenth bunched the carries into a third of the cycle:
# uncorrected, hits of 6 to 33 ps (late) ate most of it, and corrected, a residue of 3 ps a carry still did.
X_STEP = 3 / 16
FREF_MAX = 3e8
# the code inputs change 100 ps ahead of x's falling edge, which retimes them in idac
X_SETUP = 100e-12
# windows of the phase step: lines through the crossings of 4.5 ring periods before each change and from 0.5 ns
# after it to the next
BEFORE_PERIODS = 4.5
SETTLE = 0.5e-9
AFTER_PERIODS = 3.5
# Park toggles every divided period and a twelfth, so its edges walk over the divider's phases in turn. A
# sixteenth left a quarter of the cycle out at tt, and a fourteenth a fifth, as the code changes' phase hits
# stretch the divided period.
PARK_TOGGLES = CHANGES
PARK_STEP = 1 / 12
# a release reaches I within a divided period and four ring periods
RELEASE_PERIODS = 1.4
RXINPUT = re.search(r"\.subckt rxinput.*?\.ends rxinput", tile.TILE, re.S).group(0)
SAVES = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(fwd_i)", "v(fwd_q)", "v(far_i)", "v(far_q)"]
DIVIDER = "v(div_i)"


def levels_at(schedule, prefix, width):
    """PWL points of each bit of a code that steps at the times of schedule [(time, value), ...]."""
    points = {f"{prefix}{index}": [] for index in range(width)}
    for time, value in schedule:
        for index in range(width):
            points[f"{prefix}{index}"].append((time, (value >> index) & 1))
    return points


def pwl(node, changes, vdd):
    """A logic output behind 100 ohm stepping through changes [(time, level), ...] with 20 ps edges."""
    points = [f"0 {vdd * changes[0][1]}"]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [f"{time:.6e} {vdd * level}", f"{time + EDGE:.6e} {vdd * new}"]
            level = new
    return f"V{node} {node}_src 0 PWL({' '.join(points)})\nR{node} {node}_src {node} 100"


def deck(bench, bands, codes, park, x_period, x_start, stop, dithers=((0, 0),)):
    """The free-running ring to its outputs, with band, code, dither and park stepping as given."""
    vdd = bench.vdd
    sources = []
    for prefix, schedule, width in (("band", bands, 5), ("code", codes, tile.CODE_BITS)):
        for node, changes in levels_at(schedule, prefix, width).items():
            sources.append(pwl(node, changes, vdd))
    sources.append(pwl("dither", list(dithers), vdd))
    sources.append(pwl("park", park, vdd))
    sources.append(pwl("div_rst_n", [(0, 0), (RESET_END, 1)], vdd))
    sources.append(bench.sources({**bench.bits("gain", GAIN, 2), "bias_en": 1}))
    high = x_period / 2
    x = f"Vx x_src 0 PULSE(0 {vdd} {x_start:.6e} {EDGE:.3e} {EDGE:.3e} {high - EDGE:.6e} {x_period:.6e})"
    return f"""
.include {bench.netlist}
{chr(10).join(sources)}
Vdd vdd 0 {vdd}
Ven en_src 0 PWL(0 0 50p 0 70p {vdd})
Ren en_src ring_en 100
{x}
Rx x_src x 100

* oscillator
Xbias iref bias_en vdd 0 bias
{DAC}
Xring 0 ring_en ictl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
Xsampler p0 p4 p2 p6 vdd 0 samplerload

* phase outputs, the divider's clock and dummies
Xb0 p0 ck0 vdd 0 outbuf
Xb1 p1 ck_div vdd 0 outbuf
Xb2 p2 ck90 vdd 0 outbuf
Xb3 p3 dummy3 vdd 0 outbuf
Xb4 p4 ck180 vdd 0 outbuf
Xb5 p5 dummy5 vdd 0 outbuf
Xb6 p6 ck270 vdd 0 outbuf
Xb7 p7 dummy7 vdd 0 outbuf
Cd3 dummy3 0 10f
Cd5 dummy5 0 10f
Cd7 dummy7 0 10f
C0 ck0 0 10f
C90 ck90 0 10f
C180 ck180 0 10f
C270 ck270 0 10f

* forwarded clocks through the park gate into the bond and the next tile's receivers
Xdiv ck_div div_rst_n div_i div_q s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 div16
Xpark park div_i div_q gate_i gate_q vdd 0 fwpark
Xfwd_i gate_i fwd_i vdd 0 fwdrv
Xfwd_q gate_q fwd_q vdd 0 fwdrv
{RXINPUT}
Cnear_i fwd_i 0 100f
Lbond_i fwd_i bond_i 1n
Rbond_i bond_i far_i 0.5
Cfar_i far_i 0 100f
Xnext_i far_i vdd 0 rxinput
Cnear_q fwd_q 0 100f
Lbond_q fwd_q bond_q 1n
Rbond_q bond_q far_q 0.5
Cfar_q far_q 0 100f
Xnext_q far_q vdd 0 rxinput

* The sampler idles here (no injection), so its input devices stand in for it: its off track switches on p0
* and p4 and its polarity comparator's gates on p2 and p6.
.subckt samplerload p0 p4 p2 p6 vdd vss
Nta ta vss p0 vss nmos_lvt l=20n nfin=6
Ntb tb vss p4 vss nmos_lvt l=20n nfin=6
Npa vss p6 vss vss nmos_rvt l=20n nfin=1
Npb vss p2 vss vss nmos_rvt l=20n nfin=1
Cta ta vss 1f
Ctb tb vss 1f
.ends samplerload

* wire loads
Cw_iref iref 0 {{cw}}
Cw_ictl ictl 0 {{cw}}
Cw_ck_div ck_div 0 {{cw}}
Cw_dummy3 dummy3 0 {{cw}}
Cw_dummy5 dummy5 0 {{cw}}
Cw_dummy7 dummy7 0 {{cw}}
Cw_div_i div_i 0 {{cw}}
Cw_div_q div_q 0 {{cw}}
Cw_gate_i gate_i 0 {{cw}}
Cw_gate_q gate_q 0 {{cw}}

{bench.ring_ic()}
.tran {STEP / 10:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def run(bench, name, body, saves):
    """Run a deck at the bench's step, and once more under gear where trap stops on a timestep too small."""
    text = body + tile.waves(name, " ".join(saves))
    try:
        bench.spice(name, text)
    except tile.SimulationFailed as error:
        if not tile.stopped_on_timestep(error):
            raise
        bench.note(f"{error}; run again under gear")
        bench.spice(name, text, method="gear")


def rises(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def falls(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "fall")


def count_runts(data, schedule, vdd, begin):
    """Runts on the phase outputs and on both ends of the forwarded clocks, from begin on."""
    found = {}
    for node in SAVES:
        if node not in data:
            continue
        ratio = tile.RATIO if "fwd" in node or "far" in node else 1
        starts, widths, _ = clock_edges.pulses(data["time"], data[node], vdd / 2)
        keep = starts >= begin
        found[node] = clock_edges.runts(starts[keep], widths[keep], schedule, SHARE, ratio)
    return found


def count_swaps(data, vdd):
    swaps = {}
    for near, i, q in (("pad", "v(fwd_i)", "v(fwd_q)"), ("far end", "v(far_i)", "v(far_q)")):
        swaps[near] = clock_edges.iq_swaps(rises(data, i, vdd), falls(data, i, vdd),
                                           rises(data, q, vdd), falls(data, q, vdd))
    return swaps


def largest_gap(phases):
    """The widest stretch of a cycle that none of phases (shares of a cycle) falls in."""
    ordered = numpy.sort(numpy.asarray(phases, dtype=float) % 1)
    return float(max(numpy.max(numpy.diff(ordered), initial=0), 1 + ordered[0] - ordered[-1]))


def fitted_period(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    if len(inside) < 3:
        raise tile.SimulationFailed(f"the ring shows fewer than three cycles from {start:.3e} to {stop:.3e} s")
    return float(numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0])


class Plan:
    """One deck's changes, one a period of x from first, and its share of the park toggles.

    kind "dac" carries the code between CODES with the band at BANDS[0] and takes toggles 0 to 7 of the walk;
    kind "band" steps the band between BANDS with the code at CODES[0] and takes toggles 8 to 15; kind "dither"
    toggles the dither leg with the code at CODES[0] and the band at BANDS[0], and park stays low.
    """

    def __init__(self, period, hit, kind, first=None):
        if kind not in KINDS:
            raise ValueError(f"no deck of kind {kind}")
        if first is None:
            first = max(FIRST_CHANGE, (BEFORE_PERIODS + 1.5) * period[BANDS[0]])
        self.kind = kind
        self.name = f"codes_{kind}"
        self.period = period
        # x's period also holds SETTLE and AFTER_PERIODS of the slower band after each change, for the line
        # after it: at ss_cold 1.72 ns for 300 MHz left 2.8 periods of band 15 after the settling, and too few
        # crossings after a step to band 15
        shortest = max(0.5 / FREF_MAX, SETTLE + AFTER_PERIODS * max(period.values()))
        ring_periods = math.ceil(shortest / period[BANDS[0]] - X_STEP)
        self.x_period = (ring_periods + X_STEP) * period[BANDS[0]] + hit
        self.x_start = (first + X_SETUP - self.x_period / 2) % self.x_period
        self.changes = [first + index * self.x_period for index in range(CHANGES)]

        # the changing input alternates from its first value, the others are held
        values = {"dac": CODES, "band": BANDS, "dither": (0, 1)}[kind]
        stepped = [(0, values[0])] + [(time, values[(index + 1) % 2]) for index, time in enumerate(self.changes)]
        self.codes = stepped if kind == "dac" else [(0, CODES[0])]
        self.bands = stepped if kind == "band" else [(0, BANDS[0])]
        self.dithers = stepped if kind == "dither" else [(0, 0)]

        # Each toggle keeps the divider phase it had in the walk of all 16, less whole divided periods.
        self.divided = tile.RATIO * period[BANDS[0]] * (1 + hit / self.x_period)
        self.toggle_numbers, self.toggles, self.park = [], [], [(0, 0)]
        if kind in PARK_KINDS:
            share = PARK_TOGGLES // len(PARK_KINDS)
            offset = PARK_KINDS.index(kind) * share
            self.toggle_numbers = list(range(offset, offset + share))
            self.toggles = [RESET_END + self.divided * (0.25 + number * (1 + PARK_STEP) - offset)
                            for number in self.toggle_numbers]
            self.park += [(time, (index + 1) % 2) for index, time in enumerate(self.toggles)]
        self.stop = self.changes[-1] + self.x_period
        if self.toggles:
            self.stop = max(self.stop, self.toggles[-1] + RELEASE_PERIODS * self.divided)

    def schedule(self):
        """(time, settled ring period) from each band change on, for the runt limits."""
        return [(float(time), self.period[band]) for time, band in self.bands]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    bench = tile.Tile(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), 3e8)
    vdd = bench.vdd

    # both bands' settled periods and the DAC carry's phase hit, to place the changes and judge the pulses
    stop = FIRST_RUN_BAND + PERIOD_RUN
    carries = [(0, CODES[0]), (FIRST_RUN_CARRIES[0], CODES[1]), (FIRST_RUN_CARRIES[1], CODES[0])]
    run(bench, "periods", deck(bench, [(0, BANDS[0]), (FIRST_RUN_BAND, BANDS[1])], carries, [(0, 0)], 1e-9, 0, stop),
        ["v(ck0)"])
    data = measure.read_wrdata(folder / "periods.dat", ["time", "v(ck0)"])
    ck0 = rises(data, "v(ck0)", vdd)
    start = FIRST_RUN_CARRIES[0]
    period = {BANDS[0]: fitted_period(ck0, start - PERIOD_FIT, start),
              BANDS[1]: fitted_period(ck0, stop - PERIOD_FIT, stop)}
    span = FIRST_RUN_CARRIES[1] - FIRST_RUN_CARRIES[0]
    hit = numpy.mean([clock_edges.phase_step(ck0, time, BEFORE_PERIODS * period[BANDS[0]], SETTLE, span)
                      for time in FIRST_RUN_CARRIES])
    bench.note(f"band {BANDS[0]}: {1e-9 / period[BANDS[0]]:.4f} GHz, band {BANDS[1]}: "
               f"{1e-9 / period[BANDS[1]]:.4f} GHz at code {CODES[0]}, mean phase hit of a carry {hit * 1e12:+.1f} ps")

    # The dither leg barely moves the ring, so its toggles' x leaves the carry's hit out.
    plans = [Plan(period, 0.0 if kind == "dither" else hit, kind) for kind in KINDS]
    bench.note(f"x at {1e-6 / plans[0].x_period:.2f} MHz (f_ref {0.5e-6 / plans[0].x_period:.2f} MHz), "
               f"{len(KINDS) * CHANGES} changes, {PARK_TOGGLES} park toggles")

    # The carries, the band steps and the dither toggles run as separate decks, two at once, to cut the bench's
    # wall time. The decks share nothing, each starting from reset with its own files.
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run, bench, plan.name, deck(bench, plan.bands, plan.codes, plan.park, plan.x_period,
                                                        plan.x_start, plan.stop, plan.dithers), SAVES + [DIVIDER])
                for plan in plans]
        for job in jobs:
            job.result()
    judge(bench, [measure_deck(measure.read_wrdata(folder / f"{plan.name}.dat", ["time", DIVIDER] + SAVES),
                               plan, vdd) for plan in plans])


def measure_deck(data, plan, vdd):
    """One deck's runts, I/Q swaps, ck0's steps and ring phases at its changes, and its park toggles' effect."""
    ck0 = rises(data, "v(ck0)", vdd)
    divided = plan.divided
    before = BEFORE_PERIODS * plan.period[BANDS[0]]

    # The runt limits take each band's settled period; a DAC carry moves it by a few hundredths of a percent.
    figures = {"kind": plan.kind, "runts": count_runts(data, plan.schedule(), vdd, RESET_END),
               "swaps": count_swaps(data, vdd),
               "steps": [clock_edges.phase_step(ck0, time, before, SETTLE, plan.x_period) for time in plan.changes],
               "phases": [clock_edges.ring_phase(ck0, time) for time in plan.changes]}

    # each park must hold the outputs for a divided cycle, and each release let I rise within the next one
    toggles = plan.toggles
    i_rises = rises(data, "v(far_i)", vdd)
    missed = 0
    for index in range(0, len(toggles), 2):
        around = i_rises[(i_rises > toggles[index] - divided) & (i_rises < toggles[index + 1] + 2 * divided)]
        if len(around) < 2 or numpy.max(numpy.diff(around)) < 1.5 * divided:
            missed += 1
        after = i_rises[i_rises > toggles[index + 1]]
        if not len(after) or after[0] > toggles[index + 1] + RELEASE_PERIODS * divided:
            missed += 1
    divider_rises = rises(data, DIVIDER, vdd)
    figures["missed"] = missed
    figures["divider_phases"] = [clock_edges.ring_phase(divider_rises, time) for time in toggles]
    return figures


def judge(bench, decks):
    """Print the bench's figures from the measures of the decks, the carries' first."""
    if [figures["kind"] for figures in decks] != list(KINDS):
        raise ValueError(f"the decks measured are {[figures['kind'] for figures in decks]}, not {list(KINDS)}")
    dac, band, dither = decks
    steps = dac["steps"] + band["steps"] + dither["steps"]

    for label, figures in (("DAC", dac), ("band", band), ("dither", dither)):
        bench.note(f"{label} changes: phase step {measure.worst(figures['steps']) * 1e12:+.2f} ps at worst, "
                   f"largest gap between ring phases {largest_gap(figures['phases']):.3f} of a cycle")
    for label, value in (("DAC up", dac["steps"][0::2]), ("DAC down", dac["steps"][1::2]),
                         (f"band {BANDS[0]} to {BANDS[1]}", band["steps"][0::2]),
                         (f"band {BANDS[1]} to {BANDS[0]}", band["steps"][1::2]),
                         ("dither up", dither["steps"][0::2]), ("dither down", dither["steps"][1::2])):
        bench.note(f"{label}: phase steps " + " ".join(f"{step * 1e12:+.1f}" for step in value) + " ps")

    divider_phases = dac["divider_phases"] + band["divider_phases"]
    missed = dac["missed"] + band["missed"]
    bench.note("park toggles at divider phases " + " ".join(f"{phase:.3f}" for phase in divider_phases)
               + f"; {missed} of {PARK_TOGGLES} without effect")

    runts = {node: sum((figures["runts"].get(node, []) for figures in decks), [])
             for node in SAVES if any(node in figures["runts"] for figures in decks)}
    swaps = {near: sum(figures["swaps"][near] for figures in decks) for near in dac["swaps"]}
    for name, found in runts.items():
        if found:
            bench.note(f"{name}: {len(found)} runts")
    for name, count in swaps.items():
        if count:
            bench.note(f"I/Q order at the {name}: {count} edges out of order")
    cpu = sum(seconds for _, seconds in bench.cpu.values())
    bench.note("CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, (_, seconds) in bench.cpu.items())
               + f", {cpu / 60:.2f} CPU-minutes in all")
    print(f"runts = {sum(len(found) for found in runts.values())}")
    print(f"iq_swaps = {sum(swaps.values())}")
    print(f"phase_dev_ps = {measure.worst(steps) * 1e12:.3f}")
    print(f"phase_dev_dac_ps = {measure.worst(dac['steps']) * 1e12:.3f}")
    print(f"phase_dev_dither_ps = {measure.worst(dither['steps']) * 1e12:.3f}")
    print(f"phase_gap_dac = {largest_gap(dac['phases']):.3f}")
    print(f"park_gap = {largest_gap(divider_phases):.3f}")
    print(f"parks_missed = {missed}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
