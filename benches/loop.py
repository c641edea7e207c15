#!/usr/bin/env python3
"""loop bench: presets the codes, runs the mismatch seeds, then the whole transistor loop at one corner.

Runs under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_FREF)
or by hand through benches/ngrun's folder layout. Writes only in SIGNOFF_DIR and exits non-zero when a
simulation fails.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from tile import (MAX_STEP, RATIO, ROOT, TILE, TRIM_MID, SimulationFailed, Tile,  # noqa: E402
                  behavioural)

SEEDS = range(1, 33)
WINDOW_CYCLES = 8
SETTLE_CYCLES = 4
UPSTREAM_SKEW = 2e-12
TRIM_PROBE = 16
SETTLED_PS = 1.0


class Bench(Tile):
    def sampler_offsets(self):
        """Each seed's sampler null in seconds, from the sampler's own offset bench."""
        script = ROOT / "benches/sampler_offset.py"
        if not script.exists():
            raise SimulationFailed("benches/sampler_offset.py is missing")
        command = [sys.executable, str(script), "--cells", str(self.netlist), "--header", str(self.header),
                   "--corner", os.environ.get("SIGNOFF_CORNER", "tt"), "--fring", str(self.fout),
                   "--out", str(self.folder / "sampler"), "--seeds", f"{SEEDS[0]}-{SEEDS[-1]}"]
        run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.folder / "sampler_offset.log").write_text(run.stdout)
        if run.returncode != 0:
            last = run.stdout.strip().splitlines()[-1:] or ["no output"]
            raise SimulationFailed(f"sampler offset run failed: {last[0]}")
        offsets = {}
        for line in run.stdout.splitlines():
            match = re.match(r"\s*seed(\d+)_null_ps\s*=\s*([-+0-9.eE]+)", line)
            if match:
                offsets[int(match.group(1))] = float(match.group(2)) * 1e-12
        if set(offsets) != set(SEEDS):
            raise SimulationFailed("sampler offset run gave no null for some seeds")
        return offsets



    # ---- the whole transistor deck

    def whole(self, band, exact, lsb_hz, rx_seed, sampler_seed, shift, timing, name="whole", rise_late=0.0,
              trim=TRIM_MID):
        frac_bits = 10
        code = int(numpy.floor(exact))
        presets = {"band": band, "code": code, "frac": int((exact - code) * (1 << frac_bits)), "gain": 1,
                   "trim": trim, "slip_step": max(1, round(0.01 * self.fout / lsb_hz)),
                   "settle_cycles": timing["settle"], "acq_cycles": timing["acquire"],
                   "acq_shift": 10, "track_shift": 5, "servo": 1}
        (self.folder / "preset.txt").write_text("".join(f"{key} {value}\n" for key, value in presets.items()))
        self.compile_logic()
        (self.folder / "tile.sp").write_text(self.assembly(rx_seed, sampler_seed))
        period = 1.0 / self.fref
        reset = 0.2e-9
        stop = reset + timing["cycles"] * period
        # after ring_en (third ck_ref edge) and before the first polarity read
        shift_at = reset + 2.5 * period
        deck = f"""
.include {self.netlist}
.include tile.sp
.include {ROOT / "benches/cosim.inc"}
Vdd vdd 0 {self.vdd}
Vdd_load vdd_load 0 {self.vdd}
{self.reference("ref_i", 0.1e-9, shift_at, shift, stop, rise_late)}
{self.reference("ref_q", 0.1e-9 + period / 4, shift_at, shift, stop)}
Vrst rst_n 0 PWL(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {self.vdd})
{TILE}
.save v(ck_ref) v(xtile.p0) v(xtile.inj) v(xtile.smp) v(ck0) v(pol) v(dec) v(inj_en) i(vdd)
.tran {min(0.02 / self.fout, MAX_STEP):.3e} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ck_ref) v(xtile.p0) v(xtile.inj) v(xtile.smp) v(ck0) v(pol) v(dec) v(inj_en) i(vdd)
.endc
"""
        try:
            self.spice(name, deck)
        except SimulationFailed as error:
            # trap can ring itself into "Timestep too small" on the whole deck; gear at the same steps damps
            # that, and the run is repeated once with it
            if "Timestep too small" not in str(error):
                raise
            self.note(f"{name}: trap stopped ({error}); repeated with gear")
            self.spice(name, deck, method="gear")
        names = ["time", "v(ck_ref)", "v(xtile.p0)", "v(xtile.inj)", "v(xtile.smp)", "v(ck0)", "v(inj_en)", "v(dec)",
                 "i(vdd)"]
        return measure.read_wrdata(self.folder / f"{name}.dat", names)

    def natural_offset(self, band, exact, lsb_hz, rx_seed, sampler_seed, timing, **options):
        """Offset of p0's rising crossing from the pulse centre (smp) at the first polarity read, unshifted."""
        short = dict(timing, cycles=timing["settle"] + 5)
        data = self.whole(band, exact, lsb_hz, rx_seed, sampler_seed, 0.0, short, name="start", **options)
        t = data["time"]
        reference = measure.crossings(t, data["v(ck_ref)"], self.vdd / 2, "rise")
        strobes = measure.crossings(t, data["v(xtile.smp)"], self.vdd / 2, "rise")
        strobes = strobes[strobes > reference[timing["settle"] + 3]]
        ring = measure.crossings(t, data["v(xtile.p0)"], self.vdd / 2, "rise")
        if not len(strobes):
            raise SimulationFailed("no strobe at the first polarity read")
        return float(measure.phase_offsets(ring, strobes[:1])[0])

    def decisions(self, t, dec, window):
        """dec as the logic reads it, at both edges of ck_ref, over the window."""
        edges = numpy.sort(numpy.concatenate([window, (window[:-1] + window[1:]) / 2]))
        return (numpy.interp(edges[1:], t, dec) > self.vdd / 2).astype(float)

    def judge(self, data, window_cycles=WINDOW_CYCLES):
        """Lock, phase error, spurs and power over the last window of whole reference cycles."""
        half = self.vdd / 2
        t = data["time"]
        reference = measure.crossings(t, data["v(ck_ref)"], half, "rise")
        if len(reference) < window_cycles + SETTLE_CYCLES + 1:
            raise SimulationFailed("the run holds too few reference cycles")
        window = reference[-(window_cycles + 1):]
        before = reference[-(window_cycles + SETTLE_CYCLES + 1):-window_cycles]
        ring = measure.crossings(t, data["v(xtile.p0)"], half, "rise")
        counts = measure.cycles_per_reference(ring, window)
        centres = measure.pulse_centres(t, data["v(xtile.inj)"], half)
        inside = centres[(centres > window[0]) & (centres < window[-1])]
        earlier = centres[(centres > before[0]) & (centres < before[-1])]
        figures = {"counts": counts.tolist(), "injections": len(inside)}
        if len(inside) < 2 * window_cycles or len(earlier) < 2 * SETTLE_CYCLES:
            figures.update(locked=0, reason="injection did not run through the window")
            return figures, window
        offsets = measure.phase_offsets(ring, inside)
        previous = measure.phase_offsets(ring, earlier)
        mean, drift = float(numpy.mean(offsets)), float(numpy.mean(offsets) - numpy.mean(previous))
        figures.update(mean_ps=mean * 1e12, drift_ps=drift * 1e12,
                       spread_ps=float(numpy.ptp(offsets)) * 1e12)
        every_sixteen = bool(numpy.all(counts == RATIO))
        settled = abs(drift) * 1e12 <= SETTLED_PS
        # tracking at its own equilibrium dithers about the sampler's null, so the window holds decisions of
        # both signs; a loop still walking towards it reads one sign only
        decisions = self.decisions(t, data["v(dec)"], window)
        balanced = 0 < decisions.mean() < 1
        figures.update(decisions_early=float(decisions.mean()))
        figures["locked"] = int(every_sixteen and settled and balanced)
        figures["reason"] = ("" if every_sixteen else "a reference cycle without 16 ring cycles; ") + \
                            ("" if settled else "phase error still moving; ") + \
                            ("" if balanced else "decisions of one sign only, tracking still walking; ")
        figures["spur_inj_dbc"], figures["spur_half_dbc"] = measure.sidebands(
            t, data["v(ck0)"], window[0], self.fref, window_cycles, self.fout)
        figures["power_mw"] = measure.mean_power(t, data["i(vdd)"], self.vdd, window[0], window[-1]) * 1e3
        return figures, window


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phase-error-ps", type=float,
                        help="start injection from this phase error, set by a reference delay before the "
                             "first polarity read (a short run without it measures the natural one)")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks taken from model/spice")
    parser.add_argument("--preset", help="BAND:CODE:LSB_HZ from an earlier run, only while designing")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch seeds, fewer only while designing")
    args = parser.parse_args()

    env = os.environ
    try:
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        twins = [name for name in args.behavioural.split(",") if name]
        if twins:
            netlist = behavioural(netlist, twins, pathlib.Path(env["SIGNOFF_DIR"]))
        bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], netlist,
                      float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FREF"]))
    except KeyError as missing:
        sys.exit(f"loop: {missing} is not set")
    except ValueError as error:
        sys.exit(f"loop: {error}")
    try:
        run(bench, args)
    except (SimulationFailed, ValueError) as error:
        sys.exit(f"loop: {error}")


def run(bench, args):
    global SEEDS
    SEEDS = range(1, args.seeds + 1)
    gain = 1
    if args.preset:
        band, exact, lsb_hz = (kind(value) for kind, value in zip((int, float, float), args.preset.split(":")))
    else:
        band, exact, lsb_hz = bench.preset(gain)
    # eight seeds a deck: at tt one deck of 32 took about 400 s, one of eight 62 s
    skews = {}
    for first in range(0, len(SEEDS), 8):
        chunk = list(SEEDS[first:first + 8])
        skews.update(bench.injection_skew(band, int(round(exact)), gain, chunk, name=f"iskew{chunk[0]}"))
    worst_skew_seed = max(skews, key=lambda seed: abs(skews[seed]))
    bench.note(f"I path: worst seed {worst_skew_seed}, rise/fall skew {skews[worst_skew_seed] * 1e12:.2f} ps")

    # the upstream tile's rise/fall skew, of the sign that adds to the worst seed's
    rise_late = math.copysign(UPSTREAM_SKEW, skews[worst_skew_seed])

    # The skew servo is far slower than this run, so the run starts from the trim it settles at: the code
    # that cancels the worst seed's skew and the upstream one, from the trim's measured gain.
    probe = TRIM_MID + TRIM_PROBE
    moved = bench.injection_skew(band, int(round(exact)), gain, [worst_skew_seed], trim=probe, name="iskew_trim")
    per_code = (moved[worst_skew_seed] - skews[worst_skew_seed]) / TRIM_PROBE
    if per_code == 0:
        raise SimulationFailed("the rx trim does not move the injection skew")
    trim = int(numpy.clip(round(TRIM_MID - (skews[worst_skew_seed] + rise_late) / per_code), 0, 127))
    bench.note(f"rx trim {per_code * 1e12:.3f} ps a code; preset trim {trim}")
    offsets = bench.sampler_offsets()
    sigma3 = measure.three_sigma(list(offsets.values()))
    worst_offset_seed = max(offsets, key=lambda seed: abs(offsets[seed]))
    bench.note(f"sampler: worst seed {worst_offset_seed}, null {offsets[worst_offset_seed] * 1e12:.2f} ps")
    print(f"sampler_offset_ps = {sigma3 * 1e12:.3f}")

    # The run stays in the acquisition gear (one LSB a decision), so it walks from the zero-detuning preset to
    # the sampler's own null within the run; the tracking gear's 1/32 LSB needs microseconds.
    timing = {"settle": 1, "acquire": 30, "cycles": 30}
    shift = 0.0
    if args.phase_error_ps is not None:
        natural = bench.natural_offset(band, exact, lsb_hz, worst_skew_seed, worst_offset_seed, timing,
                                       rise_late=rise_late, trim=trim)
        period = 1.0 / bench.fout
        shift = (natural - args.phase_error_ps * 1e-12 + period / 2) % period - period / 2
        bench.note(f"natural start offset {natural * 1e12:.1f} ps, reference delayed {shift * 1e12:.1f} ps")
    data = bench.whole(band, exact, lsb_hz, worst_skew_seed, worst_offset_seed, shift, timing, rise_late=rise_late,
                       trim=trim)
    figures, _ = bench.judge(data)
    for key, value in figures.items():
        bench.note(f"{key}: {value}")
    print(f"locked = {figures['locked']}")
    if "mean_ps" in figures:
        # the run holds the worst sampler seed; take its deviation from the seeds' mean null out and put the
        # 3-sigma back, of either sign
        deviation = offsets[worst_offset_seed] - numpy.mean(list(offsets.values()))
        nominal = figures["mean_ps"] - deviation * 1e12
        print(f"phase_err_ps = {abs(nominal) + sigma3 * 1e12:.3f}")
        print(f"spur_inj_dbc = {figures['spur_inj_dbc']:.2f}")
        print(f"spur_half_dbc = {figures['spur_half_dbc']:.2f}")
        print(f"power_mw = {figures['power_mw']:.4f}")
    for name, (wall, cpu) in bench.cpu.items():
        bench.note(f"run {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")


if __name__ == "__main__":
    main()
