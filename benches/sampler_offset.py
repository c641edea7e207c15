#!/usr/bin/env python3
"""Sampler null for fixed mismatch seeds after the start-up offset calibration, on the grid of
benches/sampler_null.sp's bisection."""
import argparse
import concurrent.futures
import copy
import dataclasses
import math
import os
import pathlib
import re
import resource
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from mismatch import with_mismatch  # noqa: E402
from tile import OP_FAILED, QUICK_OP, ngspice  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
DECK = HERE / "sampler_null.sp"

# bisection grid of sampler_null.sp; a 0.16 ps grid leaves 0.05 ps rms in a null, against a 1.5 ps 3-sigma limit
LOW_PS = -40.0
HIGH_PS = 40.0
STEPS = 9
POINTS = 1 << STEPS

# The comparator's output difference grows as exp(t/tau) from a start proportional to the distance from the
# null, so the time it takes to reach vdd/2 after the strobe places a run against the null.
TAU_PS = 4.5
NEAR_STEPS = 1.5
FAR_STEPS = 32

# Scouting runs take a longer time step and only choose where the exact runs go. The null comes from exact runs
# alone, which repeat the bisection's own transient. At 2 ps the exact runs moved the nominal null by 0.005 ps from
# 0.5 ps steps (tt), so they take the scouts' step and nothing is scouted.
EXACT_STEP = "2p"
SCOUT_STEP = "2p"
SCOUT_LIMIT = 0
OVERSHOOT = 0.3
BIAS_STEPS = 4
GUIDED_LIMIT = 6
PROBE_LIMIT = 24

# offset trim, with cal high, after the search, with the ring running at the code found and locked by the
# injection; the logic runs a SAR from the MSB, and calibrate() ends on the same code
TRIM_BITS = 6
TRIM_TOP = (1 << TRIM_BITS) - 1
CAL_STEP = "2p"

# The locked ring crosses at the pulse centre, and the injection's short ties p0 to p4 while inj is high, so the
# calibration runs carry a copy of the ring's short: its always-on segment and the first segment that the
# comparators on ictl add, which is on at every loop point (analog/ring.sp). The two further segments follow ictl
# and are left out. The phases stay the bench's ideal sines behind rsource.
SHORT = """
* the ring's injection short, in the calibration runs alone
Nshort_inv short_b inj vdd vdd pmos_rvt l=20n nfin=4
Nshort_invn short_b inj 0 0 nmos_rvt l=20n nfin=4
Rshort_a0 p0 short_a0 {760*rs}
Nshort_an short_a0 inj short_a4 0 nmos_lvt l=20n nfin=7
Nshort_ap short_a0 short_b short_a4 vdd pmos_lvt l=20n nfin=7
Rshort_a4 short_a4 p4 {760*rs}
Rshort_b0 p0 short_b0 {2270*rs}
Nshort_bn short_b0 inj short_b4 0 nmos_lvt l=20n nfin=4
Rshort_b4 short_b4 p4 {2270*rs}
Cw_short_b short_b 0 {cw}
Cw_short_a0 short_a0 0 {cw}
Cw_short_a4 short_a4 0 {cw}
Cw_short_b0 short_b0 0 {cw}
Cw_short_b4 short_b4 0 {cw}
"""

# The logic holds each trial code for a cycle before it counts the decisions of the next four cycles, so each
# decision it counts sees the code settled, as a run started from the operating point at that code does. The runs
# are noiseless, so every decision of a bit's majority would be the same and one decision a bit stands for it.
# A trial runs the SAR's transient at one code and reads its decision and the comparator's resolve time.
TRIAL = """.control
alterparam toff = 0
alterparam cal = 1
alterparam otrim = {code}
reset
tran {step} $&tfinish
meas tran decision find v(dec) at=$&tread
meas tran strobe_rise when v(xsampler.strobe)=$&vhalf rise=1 td=$&tsearch
let spread = abs(v(xsampler.d_op)-v(xsampler.d_om))
meas tran resolved when spread=$&vhalf rise=1 td=$&strobe_rise
let threshold = vhalf
let resolve = resolved - strobe_rise
print decision threshold resolve
.endc
.end
"""

PROBE = """.control
alterparam toff = {toff}
alterparam cal = 0
alterparam otrim = {code}
reset
tran {step} $&tfinish
meas tran inj_rise when v(inj)=$&vhalf rise=1
meas tran inj_fall when v(inj)=$&vhalf fall=1
let split = v(p0)-v(p4)
meas tran cross when split=0 rise=1 td=$&tsearch
meas tran decision find v(dec) at=$&tread
meas tran strobe_rise when v(xsampler.strobe)=$&vhalf rise=1 td=$&tsearch
let spread = abs(v(xsampler.d_op)-v(xsampler.d_om))
meas tran resolved when spread=$&vhalf rise=1 td=$&strobe_rise
let shift = cross - (inj_rise + inj_fall)/2
let threshold = vhalf
let resolve = resolved - strobe_rise
print shift decision threshold resolve
.endc
.end
"""


def toff_ps(point):
    return LOW_PS + (HIGH_PS - LOW_PS) * point / POINTS


def seed_list(text):
    """Seeds as "1-32", "3,7,9" or a mix of both."""
    seeds = []
    for part in text.split(","):
        first, _, last = part.strip().partition("-")
        seeds += range(int(first), int(last or first) + 1)
    if not seeds:
        raise ValueError("no seeds")
    return seeds


@dataclasses.dataclass
class Probe:
    early: bool
    shift: float
    resolve: float


def parse_probe(text, names=("shift", "decision", "threshold", "resolve")):
    """One run's printed values; raises ValueError if any is missing or not a number. A trim trial prints no
    shift, and its probe has None there."""
    values = {"shift": None}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} is missing or repeated")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is not finite: {found[0]}")
    return Probe(early=values["decision"] > values["threshold"], shift=values["shift"], resolve=values["resolve"])


@dataclasses.dataclass
class Sighting:
    position: float
    early: bool
    weight: float


def locate(sightings, scale):
    """Fractional grid point of the null from the two sightings nearest to it, or None.

    A sighting's distance from the null is scale * weight. Two sightings give the scale themselves, one leans
    on SCALE from the earlier seeds.
    """
    early = sorted((sighting for sighting in sightings if sighting.early), key=lambda s: -s.position)
    late = sorted((sighting for sighting in sightings if not sighting.early), key=lambda s: s.position)
    if early and late:
        if early[0].position >= late[0].position:
            return None
        pair = [early[0], late[0]]
    else:
        pair = (early or late)[:2]
    if not pair:
        return None

    def sign(sighting):
        return 1 if sighting.early else -1

    near = pair[0]
    found = None
    if len(pair) == 2:
        far = pair[1]
        across = sign(far) * far.weight - sign(near) * near.weight
        if across != 0:
            found = (near.position - far.position) / across
    if found is None or found <= 0:
        found = scale
    if found is None:
        return None
    return near.position + sign(near) * near.weight * found


class Prior:
    """Starting point, time constant, scale and scouting bias for the next seed, from the seeds already found, on a
    grid of grid points (the bisection's toff grid, or the trim codes)."""

    def __init__(self, grid=POINTS):
        self.grid = grid
        self.points = []
        self.fits = []
        self.biases = []

    def start(self):
        return round(statistics.median(self.points)) if self.points else self.grid // 2

    def tau(self):
        """Regeneration time constant in ps, from a line with one intercept a seed."""
        cross = square = 0.0
        for fit in self.fits:
            mean_time = statistics.fmean(time for time, _ in fit)
            mean_log = statistics.fmean(log for _, log in fit)
            cross += sum((time - mean_time) * (log - mean_log) for time, log in fit)
            square += sum((time - mean_time) ** 2 for time, _ in fit)
        if square == 0 or cross >= 0:
            return TAU_PS
        return min(max(-square / cross, TAU_PS / 2), TAU_PS * 2)

    def scale(self):
        """Median distance in grid steps that a resolve time of zero stands for, or None."""
        tau = self.tau()
        logs = [statistics.fmean(log + time / tau for time, log in fit) for fit in self.fits]
        return math.exp(statistics.median(logs)) if logs else None

    def bias(self):
        """Median of the exact null less the scouts' null, in grid steps."""
        return statistics.median(self.biases) if self.biases else 0.0

    def learn(self, search):
        low, _ = search.bracket()
        self.points.append(low)
        centre = locate(search.sightings(exact=True, scouts=False), None)
        # a trim search that ended on one trial, at an end of the trim, places no null to learn from
        if centre is None:
            return
        low, high = bracket(search.scouts, self.grid)
        if 0 < low < high < self.grid and max(centre - low, high - centre) <= FAR_STEPS:
            scouted = locate(search.sightings(exact=False, bias=0.0), None)
            self.biases.append(min(max(centre - scouted, -BIAS_STEPS), BIAS_STEPS))
        fit = [(time, math.log(abs(position - centre)))
               for position, time in search.times()
               if NEAR_STEPS <= abs(position - centre) <= FAR_STEPS]
        if fit:
            self.fits.append(fit)


def bracket(probes, grid=POINTS):
    """Last early and first late grid point, with the grid ends standing in for missing ones."""
    low = max((point for point, probe in probes.items() if probe.early), default=0)
    high = min((point for point, probe in probes.items() if not probe.early), default=grid)
    return low, high


class Search:
    """One seed's pair of neighbouring grid points where the decision turns from early to late.

    The bisection keeps an early point below a late one and halves the gap until they are neighbours, so with
    decisions monotonic in toff it ends on this same pair. Scouting runs and resolve times only choose which
    points to run.
    """

    def __init__(self, prior):
        self.prior = prior
        self.probes = {}
        self.scouts = {}

    def bracket(self):
        low, high = bracket(self.probes, self.prior.grid)
        if low >= high:
            raise RuntimeError(f"decisions are not monotonic: early at grid point {low}, late at {high}")
        return low, high

    def add(self, point, probe, exact=True):
        runs = self.probes if exact else self.scouts
        if point in runs or not 0 < point < self.prior.grid:
            raise ValueError(f"grid point {point} is taken or outside the grid")
        runs[point] = probe
        self.bracket()

    def done(self):
        low, high = self.bracket()
        return high - low == 1

    def null_ps(self):
        low, high = self.bracket()
        if high - low != 1:
            raise RuntimeError("the search has not ended")
        if low == 0:
            raise RuntimeError("the null lies below the bisection range")
        if high == POINTS:
            raise RuntimeError("the null lies above the bisection range")
        return 1e12 * (self.probes[low].shift + self.probes[high].shift) / 2

    def sightings(self, exact=True, scouts=True, bias=None):
        """Runs as sightings, scouts moved by the scouting bias."""
        tau = self.prior.tau()
        bias = self.prior.bias() if bias is None else bias
        found = []
        for runs, offset, wanted in ((self.scouts, bias, scouts), (self.probes, 0.0, exact)):
            if wanted:
                found += [Sighting(point + offset, probe.early, math.exp(-probe.resolve * 1e12 / tau))
                          for point, probe in runs.items()]
        return found

    def times(self):
        """Position and resolve time in ps of every run, scouts moved by the scouting bias."""
        bias = self.prior.bias()
        return ([(point + bias, probe.resolve * 1e12) for point, probe in self.scouts.items()]
                + [(point, probe.resolve * 1e12) for point, probe in self.probes.items()])

    def next_run(self):
        """Grid point of the next run and whether it is exact."""
        scale = self.prior.scale()

        # scouting, until the scouts have seen both sides
        low, high = bracket(self.scouts, self.prior.grid)
        one_sided = low == 0 or high == self.prior.grid
        if not self.probes and high - low > 1 and one_sided and len(self.scouts) < SCOUT_LIMIT:
            if not self.scouts:
                return min(max(self.prior.start(), 1), self.prior.grid - 1), False
            guess = locate(self.sightings(exact=False, bias=0.0), scale)
            if guess is None:
                return (low + high) // 2, False
            # aim past the estimate, so that the next scout most likely lands on the other side
            side = low if low else high
            guess += OVERSHOOT * (guess - side) + (1 if low else -1)
            return min(max(round(guess), low + 1), high - 1), False

        # exact runs
        if len(self.probes) >= PROBE_LIMIT:
            raise RuntimeError(f"no null after {PROBE_LIMIT} runs")
        low, high = self.bracket()
        guess = None
        if len(self.probes) < GUIDED_LIMIT:
            guess = locate(self.sightings(), scale)
            if guess is None:
                guess = locate(self.sightings(scouts=False), scale)
        if guess is None and not self.probes:
            guess = self.prior.start()
        if guess is None:
            return (low + high) // 2, True
        return min(max(round(guess), low + 1), high - 1), True


def probe_deck(netlist, point, exact, code):
    return netlist + PROBE.format(toff=f"{toff_ps(point)!r}e-12", step=EXACT_STEP if exact else SCOUT_STEP, code=code)


def trial_deck(netlist, code):
    return netlist + SHORT + TRIAL.format(code=code, step=CAL_STEP)


def run_deck(folder, name, deck, what):
    """One ngspice run in folder; its log, or RuntimeError if ngspice fails.

    The run takes Tile.spice's quick operating point search first (half the CPU of a calibration run at tt), and
    ngspice's own where that finds none.
    """
    title, _, rest = deck.partition("\n")
    for text in (f"{title}\n.option {QUICK_OP}\n{rest}", deck):
        (folder / f"{name}.sp").write_text(text)
        try:
            log, returncode, _, _ = ngspice(f"{name}.sp", folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        except OSError as error:
            raise RuntimeError(f"ngspice did not start: {error}") from None
        if not OP_FAILED.search(log):
            break
    (folder / f"{name}.log").write_text(log)
    failed = returncode != 0 or any(marker in log for marker in ("Error", "ERROR", "aborted", "Timestep too small"))
    if failed:
        raise RuntimeError(f"ngspice failed {what}; see {folder / name}.log")
    return log


def run_probe(folder, netlist, point, exact, code):
    """One transient at one grid point; raises RuntimeError if ngspice fails."""
    name = f"{'probe' if exact else 'scout'}{point:04d}"
    log = run_deck(folder, name, probe_deck(netlist, point, exact, code), f"at toff {toff_ps(point):g} ps")
    try:
        return parse_probe(log)
    except ValueError as error:
        raise RuntimeError(f"{error}; see {folder / name}.log") from None


def calibrate(folder, netlist, prior, runs):
    """Trim code that the start-up calibration's SAR finds, and its trials as lines for runs; raises RuntimeError
    if a run fails.

    The trials run one code at a time, guided by their resolve times as the null's bisection is, until a code
    that reads early has a late one next above it. The trim is monotonic (analog/sampler.sp), so the SAR ends on
    that pair's lower code, and below code 1 and above code 63 it saturates at 0 and 63 as the grid's ends do.
    The SAR's own six trials took twice the runs.
    """
    search = Search(prior)
    while not search.done():
        code, _ = search.next_run()
        name = f"trim{code:02d}"
        log = run_deck(folder, name, trial_deck(netlist, code), f"at otrim {code}")
        try:
            trial = parse_probe(log, ("decision", "threshold", "resolve"))
        except ValueError as error:
            raise RuntimeError(f"{error}; see {folder / name}.log") from None
        search.add(code, trial)
        runs.append(f"otrim trial {code} {'early' if trial.early else 'late'} {trial.resolve * 1e12:.3f}\n")
    code, _ = search.bracket()
    prior.learn(search)
    return code


def calibrated_null(cells, header, netlist, folder, seed, sigma, prior, trim_prior):
    """Trim code and null in ps of one seed (None: no mismatch), the trim searched on trim_prior; raises
    RuntimeError if a run fails or the null is out of range."""
    name = "nominal" if seed is None else f"seed {seed}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("probe*"), *folder.glob("scout*"), *folder.glob("trim*")]:
        stale.unlink()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {PDK}/models/osdi/bsimcmg.osdi\n")
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells if seed is None else with_mismatch(cells, "sampler", seed, sigma))
    search = Search(prior)
    runs = []
    try:
        code = calibrate(folder, netlist, trim_prior, runs)
        runs.append(f"otrim {code}\n")
        while not search.done():
            point, exact = search.next_run()
            probe = run_probe(folder, netlist, point, exact, code)
            search.add(point, probe, exact)
            runs.append(f"{toff_ps(point):+.6f} {'exact' if exact else 'scout'} "
                        f"{'early' if probe.early else 'late'} {probe.resolve * 1e12:.3f}\n")
        value = search.null_ps()
    except RuntimeError as error:
        raise RuntimeError(f"{name}: {error}") from None
    finally:
        (folder / "runs.txt").write_text("".join(runs))
    prior.learn(search)
    return code, value


def summary(nulls, codes):
    """Printed figures of the seeds' residual nulls in ps and their trim codes."""
    values = list(nulls.values())
    worst = max(nulls, key=lambda seed: abs(nulls[seed] - statistics.fmean(values)))
    return {"null_mean_ps": f"{statistics.fmean(values):.3f}",
            "sampler_offset_ps": f"{3 * statistics.stdev(values):.3f}",
            "worst_seed": f"{worst}",
            "worst_null_ps": f"{nulls[worst]:.3f}",
            "otrim_low": f"{min(codes.values())}",
            "otrim_high": f"{max(codes.values())}",
            "saturated_seeds": f"{sum(code in (0, TRIM_TOP) for code in codes.values())}"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", required=True, help="netlist holding the sampler subcircuit")
    parser.add_argument("--header", required=True, help="corner header: models, .temp and parameters")
    parser.add_argument("--corner", required=True, help="corner name, for the run folders")
    parser.add_argument("--seeds", default="1-32", help='for example "1-32" or "4,9"')
    parser.add_argument("--sigma", type=float, default=0.01, help="threshold sigma in volts")
    parser.add_argument("--fring", type=float, help="ring frequency in Hz (default: the deck's 4.8 GHz)")
    parser.add_argument("--out", help="run folder (default build/bench/sampler_offset.CORNER)")
    parser.add_argument("--workers", type=int, default=1, help="seeds run side by side, one ngspice run each")
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    try:
        seeds = seed_list(args.seeds)
        cells = pathlib.Path(args.cells).read_text()
        header = pathlib.Path(args.header).read_text()
        if args.fring:
            header += f".param fring={args.fring:g}\n"
        netlist, control, _ = DECK.read_text().partition("\n.control\n")
        if not control:
            raise ValueError(f"{DECK.name} has no control block")
    except (OSError, ValueError) as error:
        sys.exit(f"sampler_offset: {error}")
    out = pathlib.Path(args.out or HERE.parent / "build/bench" / f"sampler_offset.{args.corner}").resolve()

    prior, trim_prior = Prior(), Prior(TRIM_TOP + 1)
    nulls, codes = {}, {}
    try:
        code, nominal = calibrated_null(cells, header, netlist + "\n", out / "nominal", None, args.sigma, prior,
                                        trim_prior)
        print(f"nominal_otrim = {code}", flush=True)
        print(f"nominal_null_ps = {nominal:.3f}", flush=True)

        # The seeds are dealt out in turn to the workers, each with its own copy of the priors that the nominal
        # run taught, so a given worker count always runs the same decks. The searches end on the same pair of
        # grid points whichever runs guide them, so the codes and nulls do not depend on the count.
        def worker(share):
            own, own_trim = copy.deepcopy(prior), copy.deepcopy(trim_prior)
            return [(seed, *calibrated_null(cells, header, netlist + "\n", out / f"seed{seed}", seed, args.sigma,
                                            own, own_trim)) for seed in share]

        shares = [seeds[index::args.workers] for index in range(args.workers)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            for found in pool.map(worker, shares):
                for seed, seed_code, null in found:
                    codes[seed], nulls[seed] = seed_code, null
        for seed in seeds:
            print(f"seed{seed}_otrim = {codes[seed]}", flush=True)
            print(f"seed{seed}_null_ps = {nulls[seed]:.3f}", flush=True)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"sampler_offset: {error}")

    if len(nulls) > 1:
        for name, value in summary(nulls, codes).items():
            print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
