#!/usr/bin/env python3
"""div16's top clock: the highest clock at which benches/div16.sp's circuit still divides by 16 with I and Q a
quarter apart and half duty, found by steps from 8 GHz and then bisection."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tile  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "div16.sp"
FCLK_LINE = ".param fclk=4.8e9"
SOURCE_LINE = "vclk src 0 pulse(0 {vdd} 0 15p 15p {0.5/fclk-15p} {1/fclk})"
# The source keeps the deck's 15 ps edges up to 8.3 GHz and an eighth of the period above, so that the clock
# chain still sees a full swing where the deck's edges would leave no flat top.
EDGE_S = 15e-12
EDGE_SHARE = 0.125

# the deck's own tests of a divided period
RATIO = 16
RATIO_TOLERANCE = 0.01
QUARTER_TOLERANCE = 0.01
DUTY_TOLERANCE = 0.02

# The search starts at the plan's top clock and steps by half until the divider fails (or, failing there, down
# until it divides, no lower than the plan's bottom clock); five bisections leave the bracket under 1.3 % wide.
START_HZ = 8e9
STEP = 1.5
FLOOR_HZ = 2e9
CEILING_HZ = 30e9
BISECTIONS = 5

# reset released at 220 ps, one divided period to settle and two judged
RESET_S = 220e-12
CLOCKS = 4 * RATIO + 8


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu = 0.0
        self.runs = 0
        text = DECK.read_text()
        if FCLK_LINE not in text or SOURCE_LINE not in text or ".control" not in text:
            raise ValueError(f"{DECK.name} has no line {FCLK_LINE!r}, no line {SOURCE_LINE!r} or no control block")
        self.circuit = text[:text.index(".control")]

    def deck(self, fclk, name):
        edge = min(EDGE_S, EDGE_SHARE / fclk)
        circuit = self.circuit.replace(FCLK_LINE, f".param fclk={fclk:.6g}", 1)
        circuit = circuit.replace(SOURCE_LINE, f"vclk src 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} "
                                               f"{0.5 / fclk - edge:.4g} {1 / fclk:.6g})", 1)
        circuit = circuit.replace(".include header.spice", f".include {self.header}", 1)
        circuit = circuit.replace(".include cells.spice", f".include {self.netlist}", 1)
        stop = RESET_S + CLOCKS / fclk
        return circuit + f""".control
tran 0.5p {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(i) v(q)
.endc
.end
"""

    def divides(self, fclk):
        """Whether the divider holds the deck's tests over two divided periods after one, and the periods' ratio."""
        name = f"div16_{fclk / 1e9:.4f}ghz"
        (self.folder / f"{name}.sp").write_text(self.deck(fclk, name))
        log, returncode, _, cpu = tile.ngspice(f"{name}.sp", self.folder)
        self.cpu += cpu
        self.runs += 1
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if line.lstrip().startswith(("Error", "ERROR", "Fatal"))
               or "simulation(s) aborted" in line or "imestep too small" in line]
        if returncode != 0 or bad:
            raise tile.SimulationFailed(f"{name}: " + (bad[0] if bad else f"exit {returncode}"))
        data = measure.read_wrdata(self.folder / f"{name}.dat", ["time", "v(i)", "v(q)"])
        return judge(data["time"], data["v(i)"], data["v(q)"], self.vdd / 2, 1 / fclk)


def judge(t, i, q, level, tclk):
    """(divides, worst ratio) from the waveforms: rises 2 to 4 of I give two divided periods."""
    rises = measure.crossings(t, i, level, "rise")
    if len(rises) < 4:
        return False, float("nan")
    falls = measure.crossings(t, i, level, "fall")
    q_rises = measure.crossings(t, q, level, "rise")
    ok = True
    ratios = []
    for first, second in zip(rises[1:3], rises[2:4]):
        period = second - first
        ratios.append(period / tclk)
        fall = falls[falls > first]
        q_rise = q_rises[q_rises > first]
        if not len(fall) or not len(q_rise):
            return False, float("nan")
        duty = (fall[0] - first) / period
        quarter = (q_rise[0] - first) / period
        ok &= (abs(period / tclk - RATIO) <= RATIO_TOLERANCE and abs(quarter - 0.25) <= QUARTER_TOLERANCE
               and abs(duty - 0.5) <= DUTY_TOLERANCE)
    return bool(ok), max(ratios, key=lambda ratio: abs(ratio - RATIO))


def search(divides, note=print):
    """(highest clock that divides, lowest that fails or None at the ceiling); divides(f) gives (bool, ratio)."""
    def trial(fclk):
        passed, ratio = divides(fclk)
        note(f"{fclk / 1e9:.4f} GHz: period {ratio:.3f} clocks, {'divides' if passed else 'fails'}")
        return passed

    if trial(START_HZ):
        low, high = START_HZ, None
        while high is None and low < CEILING_HZ:
            fclk = min(low * STEP, CEILING_HZ)
            if trial(fclk):
                low = fclk
            else:
                high = fclk
        if high is None:
            return low, None
    else:
        low, high = None, START_HZ
        while low is None:
            fclk = max(high / STEP, FLOOR_HZ)
            if trial(fclk):
                low = fclk
            elif fclk == FLOOR_HZ:
                raise tile.SimulationFailed(f"div16 does not divide at {FLOOR_HZ / 1e9:.1f} GHz")
            else:
                high = fclk
    for _ in range(BISECTIONS):
        fclk = math.sqrt(low * high)
        if trial(fclk):
            low = fclk
        else:
            high = fclk
    return low, high


def main():
    try:
        bench = Bench(*tile.environment("div16_top"))
    except ValueError as error:
        sys.exit(f"div16_top: {error}")
    try:
        top, failed = search(bench.divides, lambda text: print(f"* {text}", flush=True))
    except (tile.SimulationFailed, ValueError) as error:
        sys.exit(f"div16_top: {error}")
    print(f"* {bench.runs} runs, {bench.cpu:.1f} s of ngspice CPU")
    print(f"fclk_top_ghz = {top / 1e9:.4f}")
    if failed is None:
        print(f"* divides at the search's ceiling, {CEILING_HZ / 1e9:.1f} GHz; the top lies above it")
        print("ceiling_reached = 1")
    else:
        print(f"fclk_fail_ghz = {failed / 1e9:.4f}")
        print("ceiling_reached = 0")


if __name__ == "__main__":
    main()
