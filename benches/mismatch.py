#!/usr/bin/env python3
"""Threshold mismatch for fixed seeds: a copy of a subcircuit with delvtrand on every transistor."""
import argparse
import re
import sys
import zlib

import numpy

DEVICE = re.compile(r"^\s*n\S*\s", re.I)
CONTINUATION = re.compile(r"^\s*\+")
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


def split_comment(line):
    cut = COMMENT.search(line)
    return (line[:cut.start()], line[cut.start():]) if cut else (line, "")


def transistor_key(code, scope):
    """Definition path, model, gate, bulk and the unordered drain and source of one device statement."""
    words = re.sub(r"\s*=\s*", "=", code.lower()).split()
    terms = []
    for word in words:
        if "=" in word:
            break
        terms.append(word)
    if len(terms) != 6:
        raise ValueError(f"cannot read the four nodes and model of: {' '.join(words)}")
    _, drain, gate, source, bulk, model = terms
    low, high = sorted((drain, source))
    return "|".join(["/".join(scope), model, gate, bulk, low, high])


def with_mismatch(text, name, seed, sigma, rename=None):
    """The subcircuit NAME of TEXT, renamed if asked, with a Gaussian delvtrand (volts) on each transistor."""
    lines = text.splitlines()
    start, end = subckt_span(lines, name)
    body = lines[start:end + 1]

    # device statements and their definition path
    statements = []
    scope = []
    index = 0
    while index < len(body):
        line = body[index]
        if re.match(r"\s*\.subckt\s", line, re.I):
            words = split_comment(line)[0].split()
            if len(words) < 2:
                raise ValueError(f"{name} holds a subcircuit without a name")
            scope.append(words[1].lower())
        elif re.match(r"\s*\.ends\b", line, re.I):
            scope.pop()
        elif DEVICE.match(line):
            last = index
            while last + 1 < len(body) and CONTINUATION.match(body[last + 1]):
                last += 1
            code = " ".join(split_comment(part)[0].lstrip().lstrip("+") for part in body[index:last + 1])
            if "delvtrand" in code.lower():
                raise ValueError(f"{name} already carries delvtrand: {line.strip()}")
            statements.append((last, transistor_key(code, scope)))
            index = last
        index += 1

    # one draw a transistor
    # Parallel lines on the same nodes and model are one transistor and share a draw. The draw comes from the
    # seed, the subcircuit and the key alone, so line names, order and the number of lines leave it unchanged.
    offsets = {}
    for _, key in statements:
        if key not in offsets:
            generator = numpy.random.default_rng([seed, zlib.crc32(name.lower().encode()), zlib.crc32(key.encode())])
            offsets[key] = generator.normal(0.0, sigma)
    for last, key in statements:
        code, comment = split_comment(body[last])
        body[last] = f"{code.rstrip()} delvtrand={offsets[key]:.6f}{comment}"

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
