#!/usr/bin/env python3
"""R2 sweep: where the sampler's decisions balance, against the code of zero correction, open loop."""
import argparse
import importlib.machinery
import importlib.util
import os
import pathlib
import sys
import time

import numpy

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import tile  # noqa: E402
import measure  # noqa: E402

LIMIT_LSB = 1.4
GAIN = 1
TRIM = 64
# the code a mismatch-free sampler calibrates to
OTRIM = 31


def load_ngrun():
    loader = importlib.machinery.SourceFileLoader("ngrun", str(HERE / "ngrun"))
    spec = importlib.util.spec_from_loader("ngrun", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def prepare(folder, corner_name, netlist=None):
    """Run folder as benches/ngrun lays it out: .spiceinit, header.spice and cells.spice."""
    ngrun = load_ngrun()
    entry = ngrun.corner(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {ngrun.PDK}/models/osdi/bsimcmg.osdi\n")
    (folder / "header.spice").write_text(ngrun.header(entry, []))
    if netlist:
        text = pathlib.Path(netlist).read_text()
    else:
        cells = sorted((ROOT / "analog").glob("*.sp"))
        text = "".join(path.read_text() + "\n" for path in cells if path.name != "sourcelock.sp")
    (folder / "cells.spice").write_text(text)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return entry


class Sweep:
    def __init__(self, bench, band):
        self.bench = bench
        self.band = band
        self.vdd = bench.vdd
        self.period = 1.0 / bench.fref
        self.t_out = 1.0 / bench.fout

    def deck(self, code, inj_en, delay, stop):
        """The tile with static controls, references through 50 ohm and its loads from the tile module."""
        bench = self.bench
        levels = {**bench.bits("band", self.band, 5), **bench.bits("code", code, tile.CODE_BITS), "dither": 0,
                  **bench.bits("gain", GAIN, 2), **bench.bits("trim", TRIM, 7),
                  "inj_en": inj_en, "bias_en": 1, "div_rst_n": 1, "park": 0, "cal": 0, **bench.bits("otrim", OTRIM, 6)}
        return f"""
.include {bench.netlist}
.include {ROOT / "analog/sourcelock.sp"}
{bench.sources(levels)}
Vdd vdd 0 {self.vdd}
Vdd_load vdd_load 0 {self.vdd}
Ven ring_en_src 0 PWL(0 0 50p 0 70p {self.vdd})
Rring_en ring_en_src ring_en 100
{bench.reference("ref_i", delay, stop, 0.0, stop)}
{bench.reference("ref_q", delay + self.period / 4, stop, 0.0, stop)}
{tile.TILE}
{bench.ring_ic("xtile.")}
.save v(xtile.p0) v(xtile.inj) v(xtile.smp) v(xtile.stb) v(dec) v(pol)
.tran 1p {stop:.6e}
{tile.waves("tile", "v(xtile.p0) v(xtile.inj) v(xtile.smp) v(xtile.stb) v(dec) v(pol)")}
"""

    def simulate(self, name, code, inj_en, delay, stop):
        before = os.times()
        self.bench.spice(name, self.deck(code, inj_en, delay, stop))
        after = os.times()
        cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
        names = ["time", "v(xtile.p0)", "v(xtile.inj)", "v(xtile.smp)", "v(xtile.stb)", "v(dec)", "v(pol)"]
        data = measure.read_wrdata(self.bench.folder / "tile.dat", names)
        (self.bench.folder / "tile.dat").rename(self.bench.folder / f"{name}.dat")
        return data, cpu

    def align(self, code, delay):
        """Free-running tile at one code with inj_en low: its frequency, and the reference delay that puts
        the first pulse centre (smp's rise) on a rising crossing of p0.

        Starting on the crossing the loop would hold leaves only the detuning's own offset to settle, and it
        keeps the ring off the other lock point, half a period away.
        """
        stop = delay + 1.6 * self.period
        data, cpu = self.simulate("free", code, 0, delay, stop)
        half = self.vdd / 2
        rises = measure.crossings(data["time"], data["v(xtile.p0)"], half, "rise")
        centres = measure.crossings(data["time"], data["v(xtile.smp)"], half, "rise")
        if len(rises) < tile.RATIO + 4 or not len(centres):
            raise tile.SimulationFailed("free-running tile: too few ring cycles or no smp")
        if len(measure.crossings(data["time"], data["v(xtile.stb)"], half, "rise")) < 2:
            raise tile.SimulationFailed("free-running tile: stb does not strobe, so the sampler would make no decision")

        # 16 periods, so the kicks of both pulse-generator edges in a reference cycle are averaged in
        frequency = tile.RATIO / (rises[-1] - rises[-1 - tile.RATIO])
        first = centres[0]
        after = rises[rises > first]
        if not len(after):
            raise tile.SimulationFailed("free-running tile: no ring crossing after the first smp")
        shift = (after[0] - first) % self.t_out
        return frequency, shift, cpu

    def point(self, code, delay, cycles, window):
        """Locked tile at one code: decisions and phase offsets over the last window of reference cycles."""
        stop = delay + cycles * self.period
        data, cpu = self.simulate(f"code{code}", code, 1, delay, stop)
        half = self.vdd / 2
        t = data["time"]
        strobes = measure.crossings(t, data["v(xtile.stb)"], half, "rise")
        if len(strobes) < 2:
            raise tile.SimulationFailed(f"code {code}: stb does not strobe, so the sampler makes no decision")
        centres = measure.pulse_centres(t, data["v(xtile.inj)"], half)
        rises = measure.crossings(t, data["v(xtile.p0)"], half, "rise")
        start = stop - window * self.period
        middle = stop - window * self.period / 2

        # dec and pol at each stb rise hold the decision of the injection before it; the last is read at the end
        made = strobes
        read = numpy.append(strobes[1:], t[-1])
        if t[-1] - strobes[-1] < 100e-12:
            made, read = made[:-1], read[:-1]
        dec = numpy.interp(read, t, data["v(dec)"]) > half
        pol = numpy.interp(read, t, data["v(pol)"]) > half
        inside = made > start
        ones = float(numpy.mean(dec[inside])) if inside.any() else float("nan")
        rising = float(numpy.mean(pol[inside])) if inside.any() else float("nan")

        pulses = centres[centres > start]
        offsets = measure.phase_offsets(rises, pulses)
        early = offsets[pulses < middle]
        late = offsets[pulses >= middle]
        # reference cycles bounded half a ring period after every other pulse, well clear of p0's rises
        counts = measure.cycles_per_reference(rises, pulses[::2] + self.t_out / 2)
        return {"code": code, "ones": ones, "decisions": int(inside.sum()), "pol": rising,
                "mean_ps": float(numpy.mean(offsets)) * 1e12,
                "drift_ps": float(numpy.mean(late) - numpy.mean(early)) * 1e12,
                "locked": bool(numpy.all(counts == tile.RATIO)), "cpu_s": cpu}


def usable(rows):
    """Codes locked on p0's rising crossing; on the other crossing every decision is inverted."""
    return sorted((row for row in rows if row["locked"] and row["pol"] == 1.0), key=lambda row: row["code"])


def balance(rows):
    """Code where the share of ones crosses one half, interpolated between neighbouring usable codes."""
    rows = usable(rows)
    found = []
    for low, high in zip(rows, rows[1:]):
        a, b = low["ones"] - 0.5, high["ones"] - 0.5
        if a == 0:
            found.append(float(low["code"]))
        elif a * b < 0:
            found.append(low["code"] + a / (a - b) * (high["code"] - low["code"]))
    if rows and rows[-1]["ones"] == 0.5:
        found.append(float(rows[-1]["code"]))
    return found


def bracket(rows):
    """The two neighbouring usable codes on either side of the balance, or None."""
    rows = usable(rows)
    for low, high in zip(rows, rows[1:]):
        if (low["ones"] - 0.5) * (high["ones"] - 0.5) <= 0:
            return low, high
    return None


def offsets(text):
    return sorted({int(item) for item in text.split(",") if item.strip()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fref", type=float, default=300e6)
    parser.add_argument("--offsets", type=offsets, default=offsets("-8,0,1,8"),
                        help="DAC codes to run, in LSB from the code nearest zero correction")
    parser.add_argument("--step", type=int, default=8, help="LSB a step outwards while the decisions agree")
    parser.add_argument("--cycles", type=float, default=3.5, help="reference cycles of a locked run")
    parser.add_argument("--window", type=float, default=2.0, help="last reference cycles that are judged")
    parser.add_argument("--budget-min", type=float, default=22.0,
                        help="CPU minutes after which no refining point is started")
    parser.add_argument("--preset", help="BAND:CODE:LSB_HZ from an earlier run, only while designing")
    parser.add_argument("--out", help="run folder (default build/bench/r2_sweep.CORNER)")
    parser.add_argument("--cells", help="block netlist in place of analog/, only while a block is being fixed")
    args = parser.parse_args()

    folder = pathlib.Path(args.out or ROOT / "build/bench" / f"r2_sweep.{args.corner}").resolve()
    try:
        entry = prepare(folder, args.corner, args.cells)
        bench = tile.Tile(folder, folder / "header.spice", folder / "cells.spice", float(entry["vdd"]), args.fref)
        sys.exit(run(bench, args))
    except (tile.SimulationFailed, ValueError) as error:
        sys.exit(f"r2_sweep: {error}")


def run(bench, args):
    started = os.times()
    begun = time.time()
    if args.preset:
        band, preset_code, lsb_hz = (kind(value) for kind, value in zip((int, float, float), args.preset.split(":")))
    else:
        band, preset_code, lsb_hz = bench.preset(GAIN)
    bench.note(f"preset: band {band}, code {preset_code:.3f}, LSB {lsb_hz / 1e6:.3f} MHz")

    # The preset's ring deck lacks the tile's other loads and times only six periods just after start-up, so
    # the code of zero correction is taken from the tile itself, free-running over a whole reference cycle.
    sweep = Sweep(bench, band)
    delay = 0.4e-9
    measured = int(round(preset_code))
    frequency, shift, cpu = sweep.align(measured, delay)
    zero = measured + (bench.fout - frequency) / lsb_hz
    bench.note(f"free-running tile at code {measured}: {frequency / 1e9:.5f} GHz, 16 f_ref at code {zero:.2f}, "
               f"{cpu:.0f} s CPU")
    delay += shift
    centre = int(round(zero))

    rows = {}

    def run_point(code):
        if code in rows or not 0 <= code < (1 << tile.CODE_BITS):
            return
        row = sweep.point(code, delay, args.cycles, args.window)
        rows[code] = row
        bench.note(f"code {code}: ones {row['ones']:.2f} of {row['decisions']}, pol {row['pol']:.2f}, "
                   f"offset {row['mean_ps']:+.2f} ps, drift {row['drift_ps']:+.2f} ps, "
                   f"locked {int(row['locked'])}, {row['cpu_s']:.0f} s CPU")

    def spent():
        now = os.times()
        return (now.children_user + now.children_system - started.children_user - started.children_system) / 60

    for step in args.offsets:
        run_point(centre + step)

    # While every decision points the same way, step outwards until they turn or the ring drops out of lock.
    while bracket(rows.values()) is None and spent() < args.budget_min:
        rows_ok = usable(rows.values())
        if rows_ok and all(row["ones"] < 0.5 for row in rows_ok):
            code = rows_ok[-1]["code"] + args.step
        elif rows_ok and all(row["ones"] > 0.5 for row in rows_ok):
            code = rows_ok[0]["code"] - args.step
        else:
            break
        if code in rows or not 0 <= code < (1 << tile.CODE_BITS):
            break
        run_point(code)
        if not rows[code]["locked"]:
            break

    # one-LSB points inside the bracket, so the interpolation spans a single step
    while True:
        pair = bracket(rows.values())
        if pair is None or pair[1]["code"] - pair[0]["code"] <= 1:
            break
        if spent() > args.budget_min:
            bench.note("CPU budget spent; the bracket stays wider than one LSB")
            break
        run_point((pair[0]["code"] + pair[1]["code"]) // 2)

    table = sorted(rows.values(), key=lambda row: row["code"])
    print(f"{'code':>5} {'lsb':>7} {'ones':>5} {'dec':>4} {'pol':>5} {'offset_ps':>10} {'drift_ps':>9} "
          f"{'locked':>6} {'cpu_s':>6}")
    for row in table:
        print(f"{row['code']:>5} {row['code'] - zero:>+7.2f} {row['ones']:>5.2f} {row['decisions']:>4} "
              f"{row['pol']:>5.2f} {row['mean_ps']:>+10.2f} {row['drift_ps']:>+9.2f} {int(row['locked']):>6} "
              f"{row['cpu_s']:>6.0f}")

    print(f"preset_code = {preset_code:.3f}")
    print(f"zero_code = {zero:.3f}")
    print(f"lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"cpu_min = {spent():.2f}")
    print(f"wall_min = {(time.time() - begun) / 60:.2f}")
    found = balance(table)
    if not found:
        print(f"r2_sweep: the decisions do not balance from code {table[0]['code']} to {table[-1]['code']}",
              file=sys.stderr)
        return 1
    code = min(found, key=lambda value: abs(value - zero))
    if len(found) > 1:
        bench.note(f"decisions balance at {len(found)} codes: " + ", ".join(f"{value:.2f}" for value in found))
    error = code - zero
    print(f"balance_code = {code:.3f}")
    print(f"balance_error_lsb = {error:+.3f}")

    # the same error as phase: the locked offset at the balance code against the one at zero correction
    locked = usable(table)
    codes = [row["code"] for row in locked]
    phase = [row["mean_ps"] for row in locked]
    if len(locked) > 1:
        print(f"null_error_ps = {numpy.interp(code, codes, phase) - numpy.interp(zero, codes, phase):+.3f}")
    print(f"r2_ok = {int(abs(error) <= LIMIT_LSB)}")
    return 0 if abs(error) <= LIMIT_LSB else 1


if __name__ == "__main__":
    main()
