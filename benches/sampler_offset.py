#!/usr/bin/env python3
"""Sampler null for fixed mismatch seeds, bisected by benches/sampler_null.sp."""
import argparse
import os
import pathlib
import re
import statistics
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from mismatch import with_mismatch  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
NULL = re.compile(r"^null_ps = (\S+)$", re.M)


def seed_list(text):
    """Seeds as "1-32", "3,7,9" or a mix of both."""
    seeds = []
    for part in text.split(","):
        first, _, last = part.strip().partition("-")
        seeds += range(int(first), int(last or first) + 1)
    if not seeds:
        raise ValueError("no seeds")
    return seeds


def null_ps(cells, header, folder, seed, sigma):
    """Bisected null of one seed in ps; raises RuntimeError if ngspice fails or the null is out of range."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {PDK}/models/osdi/bsimcmg.osdi\n")
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(with_mismatch(cells, "sampler", seed, sigma))
    run = subprocess.run(["ngspice", "-b", str(HERE / "sampler_null.sp")], cwd=folder,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(run.stdout)
    found = NULL.search(run.stdout)
    if run.returncode != 0 or "Error" in run.stdout or "aborted" in run.stdout or not found:
        raise RuntimeError(f"seed {seed} failed; see {folder / 'run.log'}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", required=True, help="netlist holding the sampler subcircuit")
    parser.add_argument("--header", required=True, help="corner header: models, .temp and parameters")
    parser.add_argument("--corner", required=True, help="corner name, for the run folders")
    parser.add_argument("--seeds", default="1-32", help='for example "1-32" or "4,9"')
    parser.add_argument("--sigma", type=float, default=0.01, help="threshold sigma in volts")
    parser.add_argument("--fring", type=float, help="ring frequency in Hz (default: the deck's 4.8 GHz)")
    parser.add_argument("--out", help="run folder (default build/bench/sampler_offset.CORNER)")
    args = parser.parse_args()

    try:
        seeds = seed_list(args.seeds)
        cells = pathlib.Path(args.cells).read_text()
        header = pathlib.Path(args.header).read_text()
        if args.fring:
            header += f".param fring={args.fring:g}\n"
    except (OSError, ValueError) as error:
        sys.exit(f"sampler_offset: {error}")
    out = pathlib.Path(args.out or HERE.parent / "build/bench" / f"sampler_offset.{args.corner}").resolve()

    nulls = {}
    for seed in seeds:
        try:
            nulls[seed] = null_ps(cells, header, out / f"seed{seed}", seed, args.sigma)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"sampler_offset: {error}")
        print(f"seed{seed}_null_ps = {nulls[seed]:.3f}", flush=True)

    if len(nulls) > 1:
        worst = max(nulls, key=lambda seed: abs(nulls[seed]))
        print(f"null_mean_ps = {statistics.fmean(nulls.values()):.3f}")
        print(f"sampler_offset_ps = {3 * statistics.stdev(nulls.values()):.3f}")
        print(f"worst_seed = {worst}")
        print(f"worst_null_ps = {nulls[worst]:.3f}")


if __name__ == "__main__":
    main()
