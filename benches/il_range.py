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
# The range must reach INNER_PCT on each side (the ring's row of the architecture's Blocks). OUTER_PCT is the
# plan's earlier upper end, where the limit search still probes.
INNER_PCT = 0.8
OUTER_PCT = 1.5
SIDE_RUNS = 4
# An edge search steps out from a lock by STEP_PCT, and by the lock's distance past INNER_PCT once that is more.
# The model bench's fits put the edges 0.8 to 1.8 % out, so a step of 0.4 % brackets most edges in two or three
# runs a side, and halving takes the bracket to about 0.1 % in two more.
STEP_PCT = 0.4
EDGE_RUNS = 10
# a bracket that holds a limit with more than this on both sides is probed at the limit
MARGIN_PCT = 0.1
WIDEST_PCT = 4.0
CODE_BITS = 9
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


def toward_limits(inside, outside):
    """The next detune for a bracket decided against both limits, or None once it is."""
    if outside is not None:
        if inside == 0.0:
            return outside / 2
        if inside < INNER_PCT - MARGIN_PCT and outside > INNER_PCT + MARGIN_PCT:
            return INNER_PCT
        if inside < OUTER_PCT - MARGIN_PCT and outside > OUTER_PCT + MARGIN_PCT:
            return OUTER_PCT
        return None
    if inside < 0.9 * INNER_PCT:
        return INNER_PCT
    if inside < 0.9 * OUTER_PCT:
        return OUTER_PCT
    if inside < WIDEST_PCT:
        return min(2 * inside, WIDEST_PCT)
    return None


def toward_edge(inside, outside, span):
    """The next detune for a bracket no wider than span and decided against the inner limit, or None once it is."""
    if outside is None:
        if inside >= WIDEST_PCT:
            return None
        if inside == 0.0:
            return INNER_PCT
        return min(inside + max(STEP_PCT, inside - INNER_PCT), WIDEST_PCT)
    if inside == 0.0:
        return outside / 2
    if round(outside - inside, 6) > span:
        return (inside + outside) / 2
    if inside < INNER_PCT < outside:
        return INNER_PCT
    return None


def search_side(run, placer, side, runs=SIDE_RUNS, span=None):
    """Probe one side of the range until its edge is bracketed against both limits or the runs are spent: at the
    inner limit, then the outer one, so a range between them is decided in two runs; a lock beyond the outer
    limit doubles the detune and a miss inside the inner one halves it. A probe that lands away from its aim,
    leaving a limit inside the bracket, is aimed at that limit again.

    With span the search skips the outer limit: it steps out from the inner one and halves the bracket until the
    lock and the miss lie within span, or on neighbouring codes, and the inner limit lies outside it. Its probes
    keep to the codes between the bracket's own.

    run(code) gives (detune_pct, locked). Returns the (detune, locked) points of this side.
    """
    points = []
    codes = {}
    wanted = toward_limits(0.0, None) if span is None else toward_edge(0.0, None, span)
    for _ in range(runs):
        code = placer.place(side * wanted)
        done = {point[0] for point in placer.seen}
        if span is None:
            while code in done:
                code += side
        else:
            inside, outside = bracket(points, side)
            lock = codes[side * inside] if inside else None
            miss = codes[side * outside] if outside is not None else None
            code = free_code(code, done, lock, miss, side)
            if code is None:
                break
        detune, locked = run(code)
        placer.add(code, detune)
        points.append((detune, locked))
        codes[detune] = code
        inside, outside = bracket(points, side)
        wanted = toward_limits(inside, outside) if span is None else toward_edge(inside, outside, span)
        if wanted is None:
            break
    return points


def free_code(code, done, lock, miss, side):
    """The untried code nearest code that lies beyond the lock's code and short of the miss's on this side (either
    may be None), or None where no code is left between them."""
    def allowed(candidate):
        return (candidate not in done and (lock is None or side * (candidate - lock) > 0)
                and (miss is None or side * (miss - candidate) > 0))

    for distance in range(1 << CODE_BITS):
        for candidate in (code + side * distance, code - side * distance):
            if allowed(candidate):
                return candidate
    return None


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
        if not 0 <= code < 1 << CODE_BITS:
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


def measure(bench, code, slope, sides=("up", "down"), span=None):
    placer = Placer(code, slope)
    edges = {}
    wide = []
    for name, side in (("up", +1), ("down", -1)):
        if name not in sides:
            continue
        points = search_side(bench.run, placer, side, SIDE_RUNS if span is None else EDGE_RUNS, span)
        inside, outside = bracket(points, side)
        if outside is None:
            raise RunFailed(f"the {name} side still locked at {inside:.3f} %")
        if inside == 0.0:
            raise RunFailed(f"the {name} side did not lock at {outside:.3f} %")
        edges[name] = (inside, outside)
        print(f"* {name} edge between {inside:.3f} % (locked) and {outside:.3f} %")
        if span is not None and round(outside - inside, 6) > span:
            wide.append(f"the {name} edge's bracket is {outside - inside:.3f} % wide, more than {span:g} %")
    print(f"* {len(bench.cpu)} runs, {sum(bench.cpu.values()):.0f} s CPU, the longest {max(bench.cpu.values()):.0f} s")
    for name, (inside, outside) in edges.items():
        print(f"il_{name}_pct = {(inside + outside) / 2:.3f}")
        print(f"il_{name}_locked_pct = {inside:.3f}")
        print(f"il_{name}_missed_pct = {outside:.3f}")
    if wide:
        raise RunFailed("; ".join(wide))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True, help="a code near 16 fref at this corner")
    parser.add_argument("--slope", type=float, required=True, help="detune a code, in %%, a first guess")
    parser.add_argument("--side", choices=["up", "down"], help="one side only")
    parser.add_argument("--span", type=float, help="bracket each edge within this, in %% of f_out, rather than "
                        "against the limits")
    args = parser.parse_args()
    try:
        bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      args.fref, args.band)
    except KeyError as missing:
        sys.exit(f"il_range: {missing} is not set")
    try:
        measure(bench, args.code, args.slope, [args.side] if args.side else ["up", "down"], args.span)
    except RunFailed as error:
        sys.exit(f"il_range: {error}")


if __name__ == "__main__":
    main()
