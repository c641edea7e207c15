#!/usr/bin/env python3
"""ring bench: tuning range and band overlap of the free-running ring with its assembly loads, at one corner."""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tile  # noqa: E402

LOW_HZ = 3.2e9
HIGH_HZ = 4.8e9
GAIN = 1
TOP_CODE = (1 << tile.CODE_BITS) - 1
LAST_BAND = tile.BANDS - 1
STEP_BANDS = 8
# the DAC spans about 3.5 band steps at tt; only the guesses use it
DAC_BANDS = 3.5
FIRST_GUESS_HZ = {(0, 0): 2.2e9, (LAST_BAND, TOP_CODE): 9.5e9}
ATTEMPTS = 4


def overlap_pct(lower, upper):
    """Shared span of two bands, each (low, high), as a share of the narrower one; negative for a gap."""
    shared = min(lower[1], upper[1]) - max(lower[0], upper[0])
    return 100.0 * shared / min(lower[1] - lower[0], upper[1] - upper[0])


def reaching_bands(low_end, high_end, start, first, last, low=LOW_HZ, high=HIGH_HZ):
    """The bands of first..last whose span meets low..high, found by walking out from start.

    low_end(band) and high_end(band) give a band's frequency at the two DAC ends. The bands must rise with
    their number, as they do inside one coarse step, so the bands that reach form one run and each walk
    stops at the first band outside.
    """
    if low_end(first) > high:
        return []
    start = min(max(start, first), last)

    # the top band's high end is asked only when the walk has to go up for the bottom, as its answer is then
    # needed to stop the walk; otherwise it is a run for a band that may not reach
    bottom = start
    if high_end(bottom) >= low:
        while bottom > first and high_end(bottom - 1) >= low:
            bottom -= 1
    else:
        if high_end(last) < low:
            return []
        while high_end(bottom) < low:
            bottom += 1

    top = start
    if low_end(top) <= high:
        while top < last and low_end(top + 1) <= high:
            top += 1
    else:
        while low_end(top) > high:
            top -= 1
    return list(range(bottom, top + 1))


# The oscillator deck of Tile.frequency (same circuit, .ic and window: rise 2 to rise 6 of p0), run for as long
# as the window needs and no longer, saving only p0.
FIRST_RISE = 2
PERIODS = 4
START_S = 0.5e-9
# the run may last until a ring at half the estimate has shown its window; autostop ends it at the window's end
SLOWEST = 0.5
# Step cap: a hundredth of the expected period, but no more than 2 ps. Tile.frequency's 1 ps cap is finer than
# that below 10 GHz and gives the same frequencies to 0.05 % (0.03 % at 6.6 GHz, tt); a 2 ps cap at the top band
# (9.2 GHz) read 0.14 % low. 3 ps and more stopped on "Timestep too small" (ff_cold, band 12 code 0, "trouble with
# node band0", also with gear, xmu=0.3 or itl4=40; under trap band0 and ring_en, each behind 100 ohm, alternate
# from step to step); a run that fails is run again at 1 ps. See doc/failures.md.
MAX_STEP = 2e-12
STEP_PERIODS = 0.01
FALLBACK_STEP = 1e-12
# a ring faster than this against its estimate ran with too coarse a step for its period and is run again
FAST = 1.25


def step_cap(expected_hz):
    return min(MAX_STEP, STEP_PERIODS / expected_hz)


def window_frequency(log, periods=PERIODS):
    """Frequency from a run's window measurements: periods / (tend - tstart); None if the window did not end."""
    found = {}
    for name, value in re.findall(r"^\s*(tstart|tend)\s*=\s*(\S+)", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise tile.SimulationFailed(f"unreadable {name} = {value}") from None
    if "tstart" not in found:
        raise tile.SimulationFailed("the ring did not oscillate")
    if "tend" not in found:
        return None
    if not 0.0 < found["tstart"] < found["tend"]:
        raise tile.SimulationFailed(f"window from {found['tstart']:.4e} to {found['tend']:.4e} s")
    return periods / (found["tend"] - found["tstart"])


def operating_point(log):
    """Node voltages of a run's initial transient solution, from the table ngspice prints in batch mode."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if "Initial Transient Solution" in line]
    if not starts:
        return {}
    voltages = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words and voltages:
            break
        if len(words) != 2 or "#" in words[0]:
            continue
        try:
            voltages[words[0].lower()] = float(words[1])
        except ValueError:
            continue
    return voltages


def logic_nodes(band, code, vdd):
    """Levels of the static logic at one band and code: the deck's sources and pins, the DAC's input buffers and
    the capacitor banks' switch drivers, by their names in a flattened netlist."""
    bits = {**{f"band{index}": (band >> index) & 1 for index in range(5)},
            **{f"code{index}": (code >> index) & 1 for index in range(tile.CODE_BITS)},
            **{f"gain{index}": (GAIN >> index) & 1 for index in range(2)}, "bias_en": 1}
    nodes = {}
    for name, bit in bits.items():
        nodes[name] = nodes[f"{name}_src"] = bit * vdd
    dac = {**{f"c{index}": bits[f"code{index}"] for index in range(tile.CODE_BITS)},
           "g0": bits["gain0"], "g1": bits["gain1"], "k0": bits["band3"], "k1": bits["band4"]}
    for pin, bit in dac.items():
        nodes[f"xdac.{pin}_t"], nodes[f"xdac.{pin}_b"] = bit * vdd, (1 - bit) * vdd
    for node in range(8):
        for index in range(3):
            nodes[f"xring.xc{node}.s{index}"] = (1 - bits[f"band{index}"]) * vdd
    return nodes


def nodeset(voltages, band, code, vdd):
    """A measured run's operating point with the static logic set for this band and code, as .nodeset.

    From this start the operating point takes 4 to 15 Newton iterations, against 80 to 360 of source stepping
    (see OPERATING_POINT). A nodeset is only Newton's start: the solution is the deck's own. Nodes the cells do
    not have are left out; the ring's .ic nodes are the deck's .ic.
    """
    if not voltages:
        return ""
    levels = {**voltages, **{node: level for node, level in logic_nodes(band, code, vdd).items() if node in voltages}}
    held = {f"p{index}" for index in range(8)}
    return "\n".join(f".nodeset v({node})={level:.6g}" for node, level in levels.items() if node not in held)


# Operating point: the direct Newton fails from scratch, and ngspice then steps gmin (about 600 iterations at tt)
# and at ss_hot steps gmin twice more before source stepping (about 4000, the cost of 1300 time steps). Source
# stepping at once takes 80 to 360 iterations and gave the same window to 1e-5 (tt band 12 code 0, ss_hot band 12
# code 0, ff_cold band 0 code 0 and band 31 code 511). With a nodeset Newton tries first.
OPERATING_POINT = "gminsteps=0"


def run_length(expected_hz, slowest=SLOWEST):
    return START_S + (FIRST_RISE + PERIODS + 1) / (slowest * expected_hz)


def oscillator_deck(bench, band, code, expected_hz, step, slowest=SLOWEST, start=None):
    """Tile.frequency's deck at one band and code, the run stopped by autostop once the window is measured.

    Only p0 is saved: the measurement reads nothing else, and saving every node cost about a quarter of the CPU.
    start: None for ngspice's own operating point search, as Tile.frequency; otherwise a nodeset (or "" for
    none) for Newton, then source stepping (see OPERATING_POINT).
    """
    guess = 1.1 * expected_hz
    stop = run_length(expected_hz, slowest)
    if start is None:
        search = ""
    elif start:
        search = f"{start}\n.option {OPERATING_POINT}\n"
    else:
        search = f".option noopiter {OPERATING_POINT}\n"
    return bench.oscillator(band, code, GAIN) + f"""
{bench.ring_ic()}
{search}.option autostop acct
.save v(p0)
.tran {0.01 / guess:.3e} {stop:.4e} 0 {step:.3e}
.meas tran tstart when v(p0)={bench.vdd / 2} rise={FIRST_RISE}
.meas tran tend when v(p0)={bench.vdd / 2} rise={FIRST_RISE + PERIODS}
"""


class Ring:
    def __init__(self, folder, header, netlist, vdd):
        # f_ref does not enter the oscillator deck
        self.bench = tile.Tile(folder, header, netlist, vdd, 300e6)
        self.measured = {}
        self.runs = 0
        self.cpu = 0.0
        self.simulated = 0.0
        self.points_run = 0
        self.iterations = 0
        self.points = {}

    def estimate(self, band, code):
        """Geometric guess between the two measured range ends."""
        slowest, fastest = self.measured.get((0, 0)), self.measured.get((LAST_BAND, TOP_CODE))
        if slowest is None or fastest is None:
            return FIRST_GUESS_HZ[(band, code)]
        position = (band + DAC_BANDS * code / TOP_CODE) / (LAST_BAND + DAC_BANDS)
        return slowest * (fastest / slowest) ** position

    def start(self, band, code):
        """Nodeset from the measured operating point nearest this band and code.

        Within a coarse step the patched logic is mostly enough for Newton whatever the code; across steps the
        DAC's coarse legs differ too and it falls back on source stepping, so the same step comes first.
        """
        if not self.points:
            return ""
        nearest = min(self.points, key=lambda point: (point[0] // STEP_BANDS != band // STEP_BANDS, point[1] != code,
                                                       abs(point[0] - band)))
        return nodeset(self.points[nearest], band, code, self.bench.vdd)

    def run(self, band, code, expected_hz, step, slowest, safe=False):
        name = f"ring_b{band}_c{code}_{step * 1e12:.3g}ps" + ("_safe" if safe else "")
        start = None if safe else self.start(band, code)
        deck = oscillator_deck(self.bench, band, code, expected_hz, step, slowest, start)
        before = os.times()
        try:
            log = self.bench.spice(name, deck, quick_op=False)
        finally:
            after = os.times()
            self.cpu += (after.children_user + after.children_system
                         - before.children_user - before.children_system)
            self.runs += 1
        stopped = re.search(r"Autostop after (\S+) s", log)
        self.simulated += float(stopped.group(1)) if stopped else run_length(expected_hz, slowest)
        # the load-independent cost: ngspice's time points and Newton iterations (.option acct)
        self.points_run += sum(int(rows) for rows in re.findall(r"No. of Data Rows : (\d+)", log))
        self.iterations += sum(int(count) for count in re.findall(r"^Total iterations = (\d+)", log, re.M))
        found = window_frequency(log)
        if found is not None:
            self.points[(band, code)] = operating_point(log)
        return found

    def frequency(self, band, code):
        if (band, code) in self.measured:
            return self.measured[(band, code)]
        expected = self.estimate(band, code)
        slowest = SLOWEST
        step = step_cap(expected)
        # a run that fails is run once more as Tile.frequency runs it: 1 ps cap, ngspice's own operating point
        safe = False
        for _ in range(ATTEMPTS):
            try:
                found = self.run(band, code, expected, step, slowest, safe)
            except tile.SimulationFailed as error:
                if safe:
                    raise tile.SimulationFailed(f"band {band} code {code}: {error}") from None
                print(f"* band {band} code {code}: {error}; again at a {FALLBACK_STEP * 1e12:.3g} ps cap "
                      "from ngspice's own operating point", flush=True)
                safe, step = True, FALLBACK_STEP
                continue
            if found is None:
                if slowest < SLOWEST:
                    raise tile.SimulationFailed(f"band {band} code {code}: the window did not end in "
                                                f"{run_length(expected, slowest) * 1e9:.1f} ns")
                slowest /= 4
                continue
            if step > step_cap(found / FAST):
                expected = found
                step = step_cap(found)
                continue
            self.measured[(band, code)] = found
            print(f"* band {band} code {code}: {found / 1e9:.4f} GHz", flush=True)
            return found
        raise tile.SimulationFailed(f"band {band} code {code}: no steady frequency in {ATTEMPTS} runs")

    def start_band(self):
        """The band whose DAC middle sits nearest the centre of the range, by the estimate."""
        slowest, fastest = self.measured[(0, 0)], self.measured[(LAST_BAND, TOP_CODE)]
        centre = math.sqrt(LOW_HZ * HIGH_HZ)
        position = math.log(centre / slowest) / math.log(fastest / slowest) * (LAST_BAND + DAC_BANDS)
        return min(max(round(position - DAC_BANDS / 2), 0), LAST_BAND)


def measure(ring):
    fmin = ring.frequency(0, 0)
    fmax = ring.frequency(LAST_BAND, TOP_CODE)

    # the coarse current steps need not line up at every corner, so each step is searched on its own
    bands = []
    for first in range(0, tile.BANDS, STEP_BANDS):
        bands += reaching_bands(lambda band: ring.frequency(band, 0), lambda band: ring.frequency(band, TOP_CODE),
                                ring.start_band(), first, first + STEP_BANDS - 1)
    pairs = [band for band in bands if band + 1 in bands]
    if not pairs:
        raise tile.SimulationFailed(f"no two adjacent bands reach into {LOW_HZ / 1e9:.1f}-{HIGH_HZ / 1e9:.1f} GHz")

    spans = {band: (ring.frequency(band, 0), ring.frequency(band, TOP_CODE)) for band in bands}
    overlaps = {band: overlap_pct(spans[band], spans[band + 1]) for band in pairs}
    for band, value in overlaps.items():
        print(f"* bands {band} and {band + 1} overlap by {value:.1f} %")
    worst = min(overlaps, key=overlaps.get)
    print(f"* least overlap between bands {worst} and {worst + 1}")
    print(f"* {ring.runs} runs, {ring.simulated * 1e9:.1f} ns simulated, {ring.points_run} time points, "
          f"{ring.iterations} Newton iterations, {ring.cpu:.1f} s of ngspice CPU", flush=True)

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlaps[worst]:.2f}")


def main():
    env = os.environ
    try:
        ring = Ring(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]))
    except KeyError as missing:
        sys.exit(f"ring: {missing} is not set")
    try:
        measure(ring)
    except tile.SimulationFailed as error:
        sys.exit(f"ring: {error}")


if __name__ == "__main__":
    main()
