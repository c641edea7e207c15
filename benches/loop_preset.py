#!/usr/bin/env python3
"""The loop bench's quick preset alone: band, code and DAC LSB for 16 f_ref, as its first lines print them."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tile  # noqa: E402

GAIN = 1


def main():
    bench = tile.Tile(*tile.environment("loop_preset", fref=True))
    try:
        band, exact, lsb_hz = bench.quick_preset(GAIN)
    except tile.SimulationFailed as error:
        sys.exit(f"loop_preset: {error}")
    cpu = sum(used for _, used in bench.cpu.values())
    print(f"* {len(bench.cpu)} runs, {cpu:.1f} s of ngspice CPU")
    print(f"band = {band}")
    print(f"code = {exact:.2f}")
    print(f"lsb_pct = {100 * lsb_hz / bench.fout:.4f}")


if __name__ == "__main__":
    main()
