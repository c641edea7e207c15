#!/usr/bin/env python3
"""Threshold mismatch for fixed seeds: a copy of a subcircuit with delvtrand on every device."""
import argparse
import re
import sys
import zlib

import numpy

DEVICE = re.compile(r"^\s*n\S*\s", re.I)
COMMENT = re.compile(r"\s[;$]")


def subckt_span(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    depth = 0
    for index in range(start, len(lines)):
        if re.match(r"\s*\.subckt\s", lines[index], re.I):
            depth += 1
        elif re.match(r"\s*\.ends\b", lines[index], re.I):
            depth -= 1
            if depth == 0:
                return start, index
    raise ValueError(f"subcircuit {name} has no .ends")


def with_mismatch(text, name, seed, sigma, rename=None):
    """The subcircuit NAME of TEXT, renamed if asked, with a Gaussian delvtrand (volts) on each device."""
    lines = text.splitlines()
    start, end = subckt_span(lines, name)
    generator = numpy.random.default_rng([seed, zlib.crc32(name.encode())])
    body = []
    for line in lines[start:end + 1]:
        if DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"{name} already carries delvtrand: {line.strip()}")
            cut = COMMENT.search(line)
            code, comment = (line[:cut.start()], line[cut.start():]) if cut else (line, "")
            line = f"{code.rstrip()} delvtrand={generator.normal(0.0, sigma):.6f}{comment}"
        body.append(line)
    if rename:
        body[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{rename}", body[0], flags=re.I)
        body[-1] = f".ends {rename}"
    return "\n".join(body) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma", type=float, default=0.01)
    parser.add_argument("--rename")
    args = parser.parse_args()
    try:
        sys.stdout.write(with_mismatch(open(args.cells).read(), args.subckt, args.seed, args.sigma, args.rename))
    except ValueError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
