#!/usr/bin/env python3
"""IL range: how far the free-running ring may sit from 16 f_ref and still lock, each side, one ngspice run a code."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/il_range.sp"
FIGURES = ("f_free_ghz", "detune_pct", "drift1_ps", "drift2_ps", "period_err_ps", "locked", "width_ratio")
# the range must lie between these on each side (the ring's row of the architecture's Blocks)
INNER_PCT = 1.0
OUTER_PCT = 1.5
SIDE_RUNS = 4
# a bracket that holds a limit with more than this on both sides is probed at the limit
MARGIN_PCT = 0.1
WIDEST_PCT = 4.0
# a run that stops on "Timestep too small" is run again at the finer step
STEP_LINE = "tran 2p $&tstop"
FIRST_STEP = "2p"
FALLBACK_STEP = "1p"


class RunFailed(Exception):
    pass


def figures(log):
    """The deck's printed figures from an ngspice log; every one must be there once and be a number."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        if name in FIGURES:
            if name in found:
                raise RunFailed(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise RunFailed(f"unreadable {name} = {value}") from None
            if not math.isfinite(found[name]):
                raise RunFailed(f"{name} = {value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunFailed("missing " + ", ".join(missing))
    if found["locked"] not in (0.0, 1.0):
        raise RunFailed(f"locked = {found['locked']}")
    return found


def bracket(points, side):
    """The edge on one side from (detune, locked) points: the widest lock inside the narrowest miss, both as
    one-sided detunes (positive); the miss is None while every point on that side locked."""
    ahead = [(side * detune, locked) for detune, locked in points if side * detune > 0]
    missed = [detune for detune, locked in ahead if not locked]
    outside = min(missed) if missed else None
    held = [detune for detune, locked in ahead if locked and (outside is None or detune < outside)]
    return (max(held) if held else 0.0), outside


class Placer:
    """Codes for wanted detunes, from the guessed code and slope until runs have measured the line."""

    def __init__(self, code, slope):
        if slope <= 0:
            raise ValueError("the detune must rise with the code")
        self.code, self.slope = code, slope
        self.seen = []

    def add(self, code, detune):
        self.seen.append((code, detune))
        codes = {code for code, _ in self.seen}
        if len(codes) > 1:
            mean_code = sum(code for code, _ in self.seen) / len(self.seen)
            mean_detune = sum(detune for _, detune in self.seen) / len(self.seen)
            spread = sum((code - mean_code) ** 2 for code, _ in self.seen)
            slope = sum((code - mean_code) * (detune - mean_detune) for code, detune in self.seen) / spread
            if slope > 0:
                self.slope = slope

    def place(self, detune):
        if not self.seen:
            return self.code + round(detune / self.slope)
        code, found = min(self.seen, key=lambda point: abs(point[1] - detune))
        return code + round((detune - found) / self.slope)


def search_side(run, placer, side, runs=SIDE_RUNS):
    """Probe one side of the range until its edge is bracketed against both limits or the runs are spent: at the
    inner limit, then the outer one, so a range between them is decided in two runs; a lock beyond the outer
    limit doubles the detune and a miss inside the inner one halves it. A probe that lands away from its aim,
    leaving a limit inside the bracket, is aimed at that limit again.

    run(code) gives (detune_pct, locked). Returns the (detune, locked) points of this side.
    """
    points = []
    wanted = INNER_PCT
    for _ in range(runs):
        code = placer.place(side * wanted)
        done = {point[0] for point in placer.seen}
        while code in done:
            code += side
        detune, locked = run(code)
        placer.add(code, detune)
        points.append((detune, locked))
        inside, outside = bracket(points, side)
        if outside is not None:
            if inside == 0.0:
                wanted = outside / 2
            elif inside < INNER_PCT - MARGIN_PCT and outside > INNER_PCT + MARGIN_PCT:
                wanted = INNER_PCT
            elif inside < OUTER_PCT - MARGIN_PCT and outside > OUTER_PCT + MARGIN_PCT:
                wanted = OUTER_PCT
            else:
                break
        elif inside < 0.9 * INNER_PCT:
            wanted = INNER_PCT
        elif inside < 0.9 * OUTER_PCT:
            wanted = OUTER_PCT
        elif inside < WIDEST_PCT:
            wanted = min(2 * inside, WIDEST_PCT)
        else:
            break
    return points


class Bench:
    def __init__(self, folder, header, netlist, fref, band):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.fref = fref
        self.band = band
        self.cpu = {}
        self.points = {}

    def run(self, code):
        if code in self.points:
            return self.points[code]
        if not 0 <= code <= 511:
            raise RunFailed(f"code {code} is outside the DAC")
        try:
            log = self.simulate(code, FIRST_STEP)
        except RunFailed as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"* band {self.band} code {code}: {error}; again at {FALLBACK_STEP} steps", flush=True)
            log = self.simulate(code, FALLBACK_STEP)
        found = figures(log)
        self.points[code] = (found["detune_pct"], found["locked"] == 1.0)
        print(f"* band {self.band} code {code}: detune {found['detune_pct']:+.3f} %, "
              f"{'locked' if found['locked'] else 'not locked'}, drift {found['drift2_ps']:.2f} ps, "
              f"width {found['width_ratio']:.3f} T_out, {self.cpu[code]:.0f} s CPU", flush=True)
        return self.points[code]

    def simulate(self, code, step):
        name = f"il_b{self.band}_c{code}_{step}"
        text = DECK.read_text()
        if STEP_LINE not in text:
            raise RunFailed(f"{DECK.name} has no line {STEP_LINE!r}")
        text = text.replace(STEP_LINE, STEP_LINE.replace(FIRST_STEP, step), 1)
        text = text.replace(".include header.spice", f".include {self.header}\n"
                            f".param band={self.band} code={code} fref={self.fref:.6g}", 1)
        text = text.replace(".include cells.spice", f".include {self.netlist}", 1)
        (self.folder / f"{name}.sp").write_text(text)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        after = os.times()
        self.cpu[code] = self.cpu.get(code, 0.0) + (after.children_user + after.children_system
                                                    - before.children_user - before.children_system)
        log = result.stdout
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", line)]
        if result.returncode != 0 or bad:
            raise RunFailed(f"{name}: " + (bad[0] if bad else f"exit {result.returncode}"))
        return log


def measure(bench, code, slope, sides=("up", "down")):
    placer = Placer(code, slope)
    edges = {}
    for name, side in (("up", +1), ("down", -1)):
        if name not in sides:
            continue
        inside, outside = bracket(search_side(bench.run, placer, side), side)
        if outside is None:
            raise RunFailed(f"the {name} side still locked at {inside:.3f} %")
        if inside == 0.0:
            raise RunFailed(f"the {name} side did not lock at {outside:.3f} %")
        edges[name] = (inside, outside)
        print(f"* {name} edge between {inside:.3f} % (locked) and {outside:.3f} %")
    print(f"* {len(bench.cpu)} runs, {sum(bench.cpu.values()):.0f} s CPU, the longest {max(bench.cpu.values()):.0f} s")
    for name, (inside, outside) in edges.items():
        print(f"il_{name}_pct = {(inside + outside) / 2:.3f}")
        print(f"il_{name}_locked_pct = {inside:.3f}")
        print(f"il_{name}_missed_pct = {outside:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True, help="a code near 16 fref at this corner")
    parser.add_argument("--slope", type=float, required=True, help="detune a code, in %%, a first guess")
    parser.add_argument("--side", choices=["up", "down"], help="one side only")
    args = parser.parse_args()
    try:
        bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      args.fref, args.band)
    except KeyError as missing:
        sys.exit(f"il_range: {missing} is not set")
    try:
        measure(bench, args.code, args.slope, [args.side] if args.side else ["up", "down"])
    except RunFailed as error:
        sys.exit(f"il_range: {error}")


if __name__ == "__main__":
    main()
