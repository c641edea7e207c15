#!/usr/bin/env python3
"""doc/wire_loads.md from the runs at both wire loads: the main configuration's signoff run (0.15 fF), the doubled
loads' signoff run (0.3 fF) and the block and bench folders of make wire-loads and its companions."""
import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

from results_table import point_name

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/sourcelock.limits.toml"
NOTES = pathlib.Path(__file__).resolve().parent / "wire_loads_notes.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS = {"cw015": 0.15e-15, "cw030": 0.3e-15}
DECK_FAILURES = ("Error", "ERROR", "simulation(s) aborted", "Timestep too small")
COMMIT = re.compile(r"^(?:[0-9a-f]{7,40}(?:-dirty)?|not a git checkout)$")
# benches whose figures do not depend on the analog netlist's wire loads
NO_WIRES = {"logic": "not run at 0.3 fF: the logic's bench simulates RTL, which has no wire load"}
# which way a reported row without a limit gets worse
WORSE_WITHOUT_LIMIT = {"sampler_offset": "high", "il_range": "low", "logic_power": "high", "logic_area": "high"}


class Garbled(ValueError):
    """An input that can't be read as a run wrote it: the page is not made."""


class Missing(Exception):
    """A figure that a run does not give, with the words that stand in the table for it and the runs asked."""

    def __init__(self, text, runs=()):
        super().__init__(text)
        self.runs = list(runs)


@dataclasses.dataclass
class Run:
    label: str
    commit: str
    text: str = None
    problem: str = None
    path: pathlib.Path = None
    placement: str = ""

    def cite(self):
        return f"{self.label}{self.placement} {self.commit}"


@dataclasses.dataclass
class Figure:
    value: float
    shown: str
    runs: list
    bound: str = ""


# ---- runs

def checked_commit(text, path):
    commit = text.strip()
    if not COMMIT.match(commit):
        raise Garbled(f"{path}: {commit!r} is not a commit")
    return commit


class Sources:
    """The three places the runs lie, each looked up by bench, corner, reference and load."""

    def __init__(self, main_spec, wires_spec, bench_dir):
        self.specs = {"cw015": pathlib.Path(main_spec), "cw030": pathlib.Path(wires_spec)}
        self.bench_dir = pathlib.Path(bench_dir)
        self.commits = {}

    def spec_commit(self, spec):
        """A signoff run's commit: its commit.txt, or else the checkout that holds it."""
        if spec not in self.commits:
            stamp = spec / "commit.txt"
            if stamp.exists():
                self.commits[spec] = checked_commit(stamp.read_text(), stamp)
            else:
                run = subprocess.run(["git", "-C", str(spec), "describe", "--always", "--dirty", "--abbrev=7"],
                                     stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
                found = run.stdout.strip()
                self.commits[spec] = found if run.returncode == 0 and found else "commit unknown"
        return self.commits[spec]

    def signoff(self, load, bench, point):
        spec = self.specs[load]
        label = f"signoff {bench}"
        if not spec.is_dir():
            return Run(label, "", problem=f"not run (no folder {spec})")
        folder = spec / bench / point
        if not folder.is_dir():
            return Run(label, "", problem=f"not run (no folder {bench}/{point})")
        log = folder / "command.log"
        stamp = folder / "commit.txt"
        commit = checked_commit(stamp.read_text(), stamp) if stamp.exists() else self.spec_commit(spec)
        if not log.exists():
            return Run(label, commit, problem=f"no command.log in {bench}/{point}")
        return Run(label, commit, text=log.read_text(), path=log)

    def folder(self, name, corner, load, deck=False):
        """A run folder of benches/ngrun, NAME.CORNER.LOAD, holding run.log (a deck) or command.log."""
        folder = self.bench_dir / f"{name}.{corner}.{load}"
        if not folder.is_dir():
            return Run(name, "", problem=f"not run (no folder {folder.name})")
        stamp = folder / "commit.txt"
        if not stamp.exists():
            raise Garbled(f"{folder}: no commit.txt, so the run's commit is unknown")
        commit = checked_commit(stamp.read_text(), stamp)
        header = folder / "header.spice"
        params = parameters(header.read_text()) if header.exists() else {}
        if "cw" not in params:
            raise Garbled(f"{folder}: no wire load in header.spice")
        if not math.isclose(params["cw"], LOADS[load], rel_tol=1e-6):
            raise Garbled(f"{folder}: header.spice sets cw={params['cw']:g}, not the folder's {load}")
        placement = f" (band {params['band']:g}, code {params['code']:g})" if "band" in params else ""
        log = folder / ("run.log" if deck else "command.log")
        if not log.exists():
            return Run(name, commit, problem=f"no {log.name} in {folder.name}", placement=placement)
        text = log.read_text()
        if deck:
            for line in text.splitlines():
                if any(marker in line for marker in DECK_FAILURES):
                    return Run(name, commit, text=text, path=log, placement=placement,
                               problem=f"failed: {line.strip()[:120]}")
        return Run(name, commit, text=text, path=log, placement=placement)

    def bench(self, bench, corner, load, fref=None):
        """The run of one of the signoff benches at a corner, reference and load."""
        mhz = None if fref is None else round(fref / 1e6)
        point = point_name(corner, fref)
        if load == "cw015" or (bench in ("loop", "ring") and mhz in (None, 300)):
            return self.signoff(load, bench, point)
        if bench in NO_WIRES:
            return Run(bench, "", problem=NO_WIRES[bench])
        name = bench if mhz is None else f"{bench}_{mhz}"
        return self.folder(name, corner, load)


def parameters(header):
    """The .param lines of a header that benches/ngrun wrote, as numbers where they are numbers."""
    found = {}
    for name, value in re.findall(r"^\.param (\w+)=(\S+)$", header, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


# ---- figures

def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:120] if lines else "the log is empty"


def figure(run, name):
    """A printed figure, name = number, on a line of its own; a non-number or two values for it is garbled."""
    if run.problem:
        raise Missing(run.problem, [run])
    values = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", run.text, re.M)
    if not values:
        raise Missing(f"{name} not printed; the log ends '{last_line(run.text)}'", [run])
    if len(set(values)) > 1:
        raise Garbled(f"{run.path}: {name} printed as {', '.join(sorted(set(values)))}")
    shown = values[0]
    if not shown:
        raise Missing(f"{name} printed without a value", [run])
    try:
        value = float(shown)
    except ValueError:
        raise Garbled(f"{run.path}: {name} = {shown} is not a number") from None
    if not math.isfinite(value):
        raise Missing(f"{name} = {shown}", [run])
    return Figure(value, f"{value:.5g}" if "e" in shown.lower() else shown, [run])


def note(run, prefix, pattern):
    """The match of a bench's note line that starts with prefix; a line that starts so but does not match the
    pattern stands in the table as unparsed."""
    if run.problem:
        raise Missing(run.problem, [run])
    lines = sorted({line.strip() for line in run.text.splitlines() if line.startswith(prefix)})
    if not lines:
        raise Missing(f"no line '{prefix.lstrip('* ')}...'; the log ends '{last_line(run.text)}'", [run])
    if len(lines) > 1:
        raise Garbled(f"{run.path}: {len(lines)} different lines '{prefix}...'")
    found = re.fullmatch(pattern, lines[0])
    if not found:
        raise Missing(f"unparsed line '{lines[0][:120]}'", [run])
    return found


PRESET = r"\* preset band (\d+), code ([-+0-9.]+) \(LSB ([0-9.]+) % of f_out\)"
NULL = r"\* nominal sampler's null in the tile: ([-+0-9.]+) ps"
RX_TRIM = r"\* rx trim, worst seed: ((?:\d+ [-+0-9.]+ ps)(?:, \d+ [-+0-9.]+ ps)*)"


def number(text, run):
    try:
        return float(text)
    except ValueError:
        raise Garbled(f"{run.path}: {text!r} is not a number") from None


def preset_lsb(run):
    found = note(run, "* preset band", PRESET)
    return Figure(number(found[3], run), found[3], [run])


def tile_null(run):
    found = note(run, "* nominal sampler's null", NULL)
    return Figure(number(found[1], run), found[1], [run])


def rx_reach(run):
    """The smaller of the rx trim's two reaches from mid-code (64) at the injection instants, worst seed."""
    found = note(run, "* rx trim, worst seed:", RX_TRIM)
    skews = {int(code): number(value, run) for code, value in re.findall(r"(\d+) ([-+0-9.]+) ps", found[1])}
    if not {0, 64, 127} <= set(skews):
        raise Missing(f"unparsed line: trims {sorted(skews)} without 0, 64 and 127", [run])
    reach = min(skews[0] - skews[64], skews[64] - skews[127])
    return Figure(reach, f"{reach:.2f}", [run])


def rx_deck_reach(run):
    up, down = figure(run, "range_up_ps"), figure(run, "range_down_ps")
    reach = min(up.value, down.value)
    return Figure(reach, up.shown if up.value <= down.value else down.shown, [run])


def dac_span(loop, ring, fout):
    """The preset band's span over the DAC, code 0 to 511, from the ring bench's band ends, in % of f_out."""
    band = note(loop, "* preset band", PRESET)[1]
    ends = []
    for code in (0, 511):
        found = note(ring, f"* band {band} code {code}:", rf"\* band {band} code {code}: ([0-9.]+) GHz")
        ends.append(number(found[1], ring))
    span = 100 * (ends[1] - ends[0]) * 1e9 / fout
    return Figure(span, f"{span:.2f}", [loop, ring])


def div16_top(run):
    top = figure(run, "fclk_top_ghz")
    if figure(run, "ceiling_reached").value:
        top.bound = "at least "
    return top


# ---- the specification's rows

def spec_rows(limits):
    rows = []
    for row in limits.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        at = row.get("at", {}).get("fref")
        frefs = [None] if at is None else (at if isinstance(at, list) else [at])
        if "max" not in row and "min" not in row and row["name"] not in WORSE_WITHOUT_LIMIT:
            raise Garbled(f"{LIMITS.name}: row {row['name']} has no limit and no known worse side")
        rows.append({**row, "bench": bench, "name_in_bench": name, "frefs": frefs,
                     "corners": row.get("corners", CORNERS)})
    return rows


def margin(row, value):
    """How far value lies inside the row's limits (negative outside), or None for a row without one."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides) if sides else None


def badness(row, value):
    """Larger is worse: the limit's margin turned round, or the value on the row's worse side."""
    found = margin(row, value)
    if found is not None:
        return -found
    return value if WORSE_WITHOUT_LIMIT[row["name"]] == "high" else -value


def worst(row, points):
    """The worst of {fref: Figure}, by the row's limit or its worse side, as (fref, Figure)."""
    return max(points.items(), key=lambda item: badness(row, item[1].value))


def limit_words(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return ", ".join(parts) + unit if parts else "reported, no limit"


def mhz(fref):
    return "" if fref is None else f"{fref / 1e6:g} MHz"


def spec_cell(row, sources, corner, load):
    """(shown text, worst Figure or None, runs) of a row at a corner and load."""
    points, problems, runs = {}, [], []
    for fref in row["frefs"]:
        run = sources.bench(row["bench"], corner, load, fref)
        runs.append(run)
        try:
            points[fref] = figure(run, row["name_in_bench"])
        except Missing as missing:
            problems.append(f"{mhz(fref) + ': ' if fref else ''}{missing}")
    shown = [f"{points[fref].shown}{' at ' + mhz(fref) if len(row['frefs']) > 1 else ''}" for fref in points]
    if problems:
        return "; ".join(shown + problems), None, runs
    fref, found = worst(row, points)
    others = [f"{points[other].shown} at {mhz(other)}" for other in points if other != fref]
    text = f"{found.shown}" + (f" at {mhz(fref)} (worst; {', '.join(others)})" if others else "")
    return text, found, runs


def spec_move(row, before, after):
    if before is None or after is None:
        return "not known: a figure is missing"
    delta = after.value - before.value
    unit = f" {row['unit']}" if row.get("unit") else ""
    if delta == 0:
        return "no move"
    text = f"{delta:+.3g}{unit}"
    was, now = margin(row, before.value), margin(row, after.value)
    if was is None:
        return text + (", worse" if badness(row, after.value) > badness(row, before.value) else ", better")
    text += ", toward the limit" if now < was else ", away from the limit"
    if was >= 0 > now:
        text += "; now misses"
    elif now >= 0 > was:
        text += "; now meets"
    return text


def cited(runs):
    seen = []
    for run in runs:
        if run.commit and run.cite() not in seen:
            seen.append(run.cite())
    return ", ".join(seen) if seen else "no run"


def spec_table(rows, sources):
    lines = ["| row | corner | 0.15 fF | 0.3 fF | move | run |", "|---|---|---|---|---|---|"]
    for row in rows:
        for index, corner in enumerate(row["corners"]):
            before, worst_before, runs_before = spec_cell(row, sources, corner, "cw015")
            after, worst_after, runs_after = spec_cell(row, sources, corner, "cw030")
            title = f"{row['name']}: {row['about']} ({limit_words(row)})" if index == 0 else ""
            run = f"0.15 fF: {cited(runs_before)}; 0.3 fF: {cited(runs_after)}"
            lines.append("| " + " | ".join(cell(part) for part in (
                title, corner, before, after, spec_move(row, worst_before, worst_after), run)) + " |")
    return "\n".join(lines) + "\n"


# ---- the blocks' margins

def near(centre):
    return lambda value: abs(value - centre)


# each margin's badness, larger being worse
def higher_better(value):
    return -value


def lower_better(value):
    return value


def nearer_zero_better(value):
    return abs(value)


@dataclasses.dataclass
class Margin:
    block: str
    label: str
    unit: str
    aim: str
    worse: object
    read: object


def block_margins():
    def deck(name, key):
        return lambda sources, corner, load: figure(sources.folder(name, corner, load, deck=True), key)

    def command(name, key):
        return lambda sources, corner, load: figure(sources.folder(name, corner, load), key)

    def loop(fref, read):
        return lambda sources, corner, load: read(sources.bench("loop", corner, load, fref))

    def loop_figure(fref, key):
        return loop(fref, lambda run: figure(run, key))

    def model(fref, key):
        return lambda sources, corner, load: figure(sources.bench("model", corner, load, fref), key)

    def ring(key):
        return lambda sources, corner, load: figure(sources.bench("ring", corner, load), key)

    def span(fref):
        return lambda sources, corner, load: dac_span(sources.bench("loop", corner, load, fref),
                                                      sources.bench("ring", corner, load), 16 * fref)

    def rx(sources, corner, load):
        return rx_deck_reach(sources.folder("rx", corner, load, deck=True))

    def codes(sources, corner, load):
        return figure(sources.bench("codes", corner, load), "phase_dev_dac_ps")

    def div16(sources, corner, load):
        return div16_top(sources.folder("div16_top", corner, load))

    high, low, zero = higher_better, lower_better, nearer_zero_better
    margins = []
    for end, fref in (("4.8 GHz", 3e8), ("3.2 GHz", 2e8)):
        tag = "4g8" if fref == 3e8 else "3g2"
        margins += [
            Margin("pulse generator", f"width/T_out at {end}", "", "0.25 within ±15 %", near(0.25),
                   deck(f"pulsegen_{tag}", "width_ratio")),
            Margin("pulse generator", f"locking range above f_out at {end}", "%", "at least 0.8", high,
                   command(f"il_range_{tag}", "il_up_pct")),
            Margin("pulse generator", f"locking range below f_out at {end}", "%", "at least 0.8", high,
                   command(f"il_range_{tag}", "il_down_pct"))]
    for end, fref in (("4.8 GHz", 3e8), ("3.2 GHz", 2e8)):
        margins += [
            Margin("sampler", f"nominal null in the tile from zero correction at {end}", "ps", "within ±2.5", zero,
                   loop(fref, tile_null)),
            Margin("sampler", f"3-sigma offset after cancellation at {end}", "ps", "", low,
                   loop_figure(fref, "sampler_offset_ps"))]
    margins.append(Margin("sampler", "decision time at 4.8 GHz, with the next injection 1667 ps on", "ps", "", low,
                          deck("sampler", "decision_ps")))
    margins += [Margin("ring", "lowest frequency", "GHz", "at most 3.2", low, ring("fmin_ghz")),
                Margin("ring", "highest frequency", "GHz", "at least 4.8", high, ring("fmax_ghz")),
                Margin("ring", "least overlap of adjacent bands", "%", "at least 10", high, ring("overlap_pct"))]
    for end, fref in (("4.8 GHz", 3e8), ("3.2 GHz", 2e8)):
        margins += [
            Margin("ring", f"DAC LSB at {end}", "% of f_out", "at most 0.05", low, loop(fref, preset_lsb)),
            Margin("ring", f"DAC span of the {end} band", "% of f_out", "", high, span(fref)),
            Margin("ring", f"ISF peak at {end}", "ps/fC", "", low, model(fref, "isf_max_ps_per_fc")),
            Margin("ring", f"jitter estimate at {end}", "ps", "at most 4 at 4.8 GHz", low, model(fref, "jitter_ps"))]
    margins += [
        Margin("rx", "trim reach at the injection instants at 4.8 GHz, smaller side", "ps", "at least 11", high,
               loop(3e8, rx_reach)),
        Margin("rx", "trim reach at the injection instants at 3.2 GHz, smaller side", "ps", "at least 11", high,
               loop(2e8, rx_reach)),
        Margin("rx", "trim reach at rx's output, smaller side", "ps", "", high, rx),
        Margin("rx", "largest trim step", "ps", "at most 0.4", low, deck("rx", "step_max_ps")),
        Margin("div16", "highest clock that divides", "GHz", "at least 8", high, div16),
        Margin("fwdrv", "far-end edge", "ps", "at most 40", low, deck("fwdrv", "edge_ps")),
        Margin("fwdrv", "rise/fall skew", "ps", "within ±2", zero, deck("fwdrv", "skew_ps")),
        Margin("idac", "phase hit of the major carry", "ps", "at most 1", zero, codes),
        Margin("power", "whole loop at 4.8 GHz", "mW", "at most 8 at tt", low, loop_figure(3e8, "power_mw")),
        Margin("power", "whole loop at 3.2 GHz", "mW", "", low, loop_figure(2e8, "power_mw"))]
    return margins


def block_cell(margin_row, sources, corner, load):
    """(shown text, Figure or None, runs asked)"""
    try:
        found = margin_row.read(sources, corner, load)
    except Missing as missing:
        return str(missing), None, missing.runs
    return f"{found.bound}{found.shown}", found, found.runs


def block_move(margin_row, before, after):
    if before is None or after is None:
        return "not known: a figure is missing"
    if before.bound or after.bound:
        return "not known: the search's ceiling"
    delta = after.value - before.value
    unit = f" {margin_row.unit}" if margin_row.unit else ""
    if delta == 0:
        return "no move"
    worse = margin_row.worse(after.value) > margin_row.worse(before.value)
    return f"{delta:+.3g}{unit}, {'worse' if worse else 'better'}"


def block_table(margins, sources):
    lines = ["| block | margin | corner | 0.15 fF | 0.3 fF | move | run |", "|---|---|---|---|---|---|---|"]
    for margin_row in margins:
        for index, corner in enumerate(CORNERS):
            before, found_before, runs_before = block_cell(margin_row, sources, corner, "cw015")
            after, found_after, runs_after = block_cell(margin_row, sources, corner, "cw030")
            runs = f"0.15 fF: {cited(runs_before)}; 0.3 fF: {cited(runs_after)}"
            unit = f" ({margin_row.unit})" if margin_row.unit else ""
            aim = f", aim {margin_row.aim}" if margin_row.aim else ""
            title = (margin_row.block, f"{margin_row.label}{unit}{aim}") if index == 0 else ("", "")
            lines.append("| " + " | ".join(cell(part) for part in (
                *title, corner, before, after, block_move(margin_row, found_before, found_after),
                runs)) + " |")
    return "\n".join(lines) + "\n"


def cell(text):
    return str(text).replace("|", "/")


# ---- the page

HEADER = """# Wire loads doubled

ASAP7 draws no analog layout, so the layout step doubles the wire load on every local net: each cell's `Cw_*`
capacitors go from 0.15 fF (the main configuration) to 0.3 fF (the doubled-load configuration). This page gives
each row of the specification and each block margin at both loads at the three corners, and how the figure
moves. It is generated by `doc/wire_loads_table.py` (`make wire-loads-table`) from three places: the main
configuration's signoff run ({main}), the doubled-load configuration's signoff run ({wires}) and the run folders
of `make wire-loads` and its companions ({bench}). Every figure is from a schematic (transistor) run, except the
model bench's rows (jitter, bandwidth, peaking, locking range, lock time, the ISF and the jitter estimate), which
come from the model with its blocks fitted on schematic runs at the corner. The run column names each bench and
the commit it ran on ("dirty" where the tree differed from it). A figure that a run did not give is shown with
the reason, and its move is not known.

Where a row holds at two references, the cell gives the worst of the two by the row's limit and the move is that
of the worst. A move toward the limit shrinks the row's margin. The block margins carry the aims of the Blocks section of
the sourcelock architecture where it gives one. The pulse generator runs at the loop bench's preset band and code for each corner,
load and end of the range (shown in the run column), taken from the loop run there or, where none exists yet, from
the same preset run alone (`benches/loop_preset.py`).
"""


def page(main_spec, wires_spec, bench_dir):
    limits = tomllib.loads(LIMITS.read_text())
    sources = Sources(main_spec, wires_spec, bench_dir)
    notes = NOTES.read_text().strip()
    title, *paragraphs = HEADER.format(main=main_spec, wires=wires_spec, bench=bench_dir).split("\n\n")
    header = "\n\n".join([title] + [textwrap.fill(" ".join(part.split()), 115) for part in paragraphs]) + "\n"
    parts = [header,
             "## Specification rows\n", spec_table(spec_rows(limits), sources),
             "## Block margins\n", block_table(block_margins(), sources),
             notes + "\n"]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("main_spec", help="the main configuration's signoff run, such as build/signoff/sourcelock/spec")
    parser.add_argument("wires_spec", help="the doubled-load configuration's signoff run, build/signoff/wires/spec")
    parser.add_argument("bench_dir", help="the folders BENCH.CORNER.LOAD, such as build/bench/wires")
    args = parser.parse_args()
    try:
        print(page(args.main_spec, args.wires_spec, args.bench_dir), end="")
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"wire_loads_table: {error}")


if __name__ == "__main__":
    main()
