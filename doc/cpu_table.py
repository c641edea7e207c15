#!/usr/bin/env python3
"""The CPU of each bench point of a signoff run, from the lines each bench prints about its own simulations."""
import argparse
import pathlib
import re
import sys

# each bench's own line, in seconds or minutes of CPU
PATTERNS = {
    "loop": (re.compile(r"^\* CPU of every simulation of this point: ([\d.]+) s$", re.M), 1.0),
    "skew": (re.compile(r"^\* CPU of every simulation of this point: ([\d.]+) s$", re.M), 1.0),
    "model": (re.compile(r"^\* CPU of every simulation of this point: ([\d.]+) s$", re.M), 1.0),
    "ring": (re.compile(r"^\* \d+ runs, .* ([\d.]+) s of ngspice CPU$", re.M), 1.0),
    "codes": (re.compile(r"^cpu_min = ([\d.]+)$", re.M), 60.0),
    "logic": (re.compile(r"^cpu ([\d.]+) s, wall", re.M), 1.0),
}


def cpu_seconds(bench, text):
    """A point's CPU in seconds, or None when its bench printed none (a run that stopped)."""
    pattern, scale = PATTERNS[bench]
    found = pattern.findall(text)
    return float(found[-1]) * scale if found else None


def table(spec_folder):
    rows = []
    for bench in PATTERNS:
        folder = pathlib.Path(spec_folder) / bench
        if not folder.is_dir():
            continue
        for point in sorted(folder.iterdir()):
            log = point / "command.log"
            if log.exists():
                rows.append((bench, point.name, cpu_seconds(bench, log.read_text())))
    if not rows:
        raise ValueError(f"{spec_folder}: no bench point found")
    return rows


def point_label(name):
    """tt_fref_300000000.0 as "tt, 300 MHz"; a point without a reference keeps its name."""
    corner, _, fref = name.partition("_fref_")
    return f"{corner}, {float(fref) / 1e6:g} MHz" if fref else name


def markdown(rows):
    lines = ["| bench | point | CPU-minutes |", "|---|---|---|"]
    for bench, point, seconds in rows:
        shown = "not printed (the run stopped)" if seconds is None else f"{seconds / 60:.1f}"
        lines.append(f"| {bench} | {point_label(point)} | {shown} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/sourcelock/spec")
    args = parser.parse_args()
    try:
        print(markdown(table(args.spec)), end="")
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main()
