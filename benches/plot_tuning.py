#!/usr/bin/env python3
"""Ring tuning curves (frequency against DAC code, one line a band) from ring_tune run logs."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^band(\d+) code(\d+) f_ghz = ([-+0-9.eE]+)$", re.M)
TARGET_GHZ = (3.2, 4.8)


def curves(logs):
    found = {}
    for log in logs:
        for band, code, frequency in POINT.findall(pathlib.Path(log).read_text()):
            found.setdefault(int(band), []).append((int(code), float(frequency)))
    if not found:
        raise ValueError("no band curve in the logs")
    return {band: sorted(points) for band, points in sorted(found.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="run.log of each ring_tune run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Ring tuning at tt, schematic (runs ring_tune.bandN.tt)")
    args = parser.parse_args()

    try:
        data = curves(args.logs)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_tuning: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axhspan(*TARGET_GHZ, color="0.9", zorder=0, label="3.2-4.8 GHz")
    for band, points in data.items():
        codes, frequencies = zip(*points)
        axes.plot(codes, frequencies, marker=".", linewidth=1, label=f"band {band}")
    axes.set_xlim(0, 511)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"bands = {len(data)}")
    print(f"png_kb = {out.stat().st_size / 1024:.1f}")


if __name__ == "__main__":
    main()
