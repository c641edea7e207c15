#!/usr/bin/env python3
"""ring bench: tuning range and band overlap of the free-running ring with its assembly loads, at one corner."""
import math
import os
import pathlib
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
FIRST_GUESS_HZ = {(0, 0): 2.2e9, (LAST_BAND, TOP_CODE): 9.0e9}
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
    if high_end(last) < low or low_end(first) > high:
        return []
    start = min(max(start, first), last)

    bottom = start
    if high_end(bottom) >= low:
        while bottom > first and high_end(bottom - 1) >= low:
            bottom -= 1
    else:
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


class Ring:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.measured = {}
        self.runs = 0
        self.cpu = 0.0

    def estimate(self, band, code):
        """Geometric guess between the two measured range ends."""
        slowest, fastest = self.measured.get((0, 0)), self.measured.get((LAST_BAND, TOP_CODE))
        if slowest is None or fastest is None:
            return FIRST_GUESS_HZ[(band, code)]
        position = (band + DAC_BANDS * code / TOP_CODE) / (LAST_BAND + DAC_BANDS)
        return slowest * (fastest / slowest) ** position

    def frequency(self, band, code):
        if (band, code) in self.measured:
            return self.measured[(band, code)]

        # the oscillator deck's run length and step follow 16 f_ref, so f_ref is set a little above the expected frequency;
        # a ring too slow for the run reads 0 and is run again with a lower guess
        guess = 1.1 * self.estimate(band, code)
        for _ in range(ATTEMPTS):
            bench = tile.Tile(self.folder, self.header, self.netlist, self.vdd, guess / tile.RATIO)
            before = os.times()
            found = bench.frequency(band, code, GAIN)
            after = os.times()
            self.cpu += (after.children_user + after.children_system
                         - before.children_user - before.children_system)
            self.runs += 1
            if found == 0.0:
                guess *= 0.6
            elif found > 2.0 * guess:
                guess = 1.1 * found
            else:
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
    print(f"* {ring.runs} runs, {ring.cpu:.1f} s of ngspice CPU", flush=True)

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
