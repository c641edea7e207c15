#!/usr/bin/env python3
"""README results table from a signoff run's bench folders: each row of the limits file at each corner and reference,
as the bench printed it."""
import argparse
import pathlib
import re
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ff_cold"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed(log_text):
    """The figures a bench printed, as {name: value}; a name printed twice is an error."""
    found = {}
    for name, value in FIGURE.findall(log_text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    return found


def point_name(corner, fref):
    return corner if fref is None else f"{corner}_fref_{float(fref)!r}"


def rows(limits, spec_folder):
    """[(row, unit, limit text, reference in MHz or None, {corner: value or None})] for every bench row."""
    table = []
    for spec in limits.get("spec", []):
        bench, figure = spec["figure"].split(".", 1)
        if not (spec_folder / bench).is_dir():
            continue
        low, high = spec.get("min"), spec.get("max")
        bound = f"{low:g} to {high:g}" if low is not None and high is not None else \
            f"≥ {low:g}" if low is not None else f"≤ {high:g}" if high is not None else "reported"
        at = spec.get("at", {}).get("fref")
        references = [None] if at is None else at if isinstance(at, list) else [at]
        for fref in references:
            cells = {}
            for corner in spec.get("corners", CORNERS):
                log = spec_folder / bench / point_name(corner, fref) / "command.log"
                cells[corner] = printed(log.read_text()).get(figure) if log.exists() else None
            mhz = None if fref is None else round(fref / 1e6)
            table.append((spec["name"], spec.get("unit", ""), bound, mhz, cells))
    return table


def markdown(table):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, unit, bound, mhz, cells in table:
        label = name + (f", {mhz} MHz" if mhz else "") + (f" ({unit})" if unit else "")
        values = ["" if corner not in cells else "not printed" if cells[corner] is None else f"{cells[corner]:g}"
                  for corner in CORNERS]
        lines.append(f"| {label} | {bound} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/sourcelock/spec")
    parser.add_argument("--limits", default="signoff/sourcelock.limits.toml")
    args = parser.parse_args()
    try:
        limits = tomllib.loads(pathlib.Path(args.limits).read_text())
        print(markdown(rows(limits, pathlib.Path(args.spec))))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
