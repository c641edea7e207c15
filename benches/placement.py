#!/usr/bin/env python3
"""A deck's band and code for 16 f_ref from the loop bench's preset line, in the first log given that has one."""
import pathlib
import re
import sys

PRESET = re.compile(r"^\* preset band (\d+), code ([-+0-9.]+) ", re.M)


def placement(paths):
    """(band, code, path) from the first existing log with a preset line; the code rounded as the loop bench does."""
    for path in map(pathlib.Path, paths):
        if not path.exists():
            continue
        found = PRESET.findall(path.read_text())
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} preset lines, where one is needed")
        band, code = found[0]
        return int(band), int(round(float(code))), path
    raise ValueError("no preset line in " + ", ".join(paths))


def main():
    try:
        band, code, _ = placement(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"placement: {error}")
    print(f"--param band={band} --param code={code}")


if __name__ == "__main__":
    main()
