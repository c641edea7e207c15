"""logic bench: the logic's scenarios around the chip model and the reset test, in Icarus."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from ring_bench import overlap_pct  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/sourcelock_logic.sv", "rtl/divider_count.sv", "rtl/loop_control.sv", "rtl/tracker.sv",
       "rtl/skew_servo.sv"]
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-vector"]
RESULT = re.compile(r"^result (\w+) (pass|FAIL) failures (\d+)$", re.MULTILINE)
RESET = re.compile(r"^reset_unknowns (\d+)$", re.MULTILINE)
LOCK = re.compile(r"^lock_us (-?[\d.]+) at (\d+) MHz", re.MULTILINE)
HANDOVER = re.compile(r"^handover (\d+) band (\d+) to (\d+) at [\d.]+ us, lock [01], f ([\d.]+) to ([\d.]+) GHz$")
KICK = re.compile(r"^kick (\d+) (?:(before|after) (-?\d+\.\d+)|(whole))$")
SPANS = re.compile(r"^coarse: bands (\d+) and (\d+) at gain \d span ([\d.]+) to ([\d.]+) and ([\d.]+) to ([\d.]+) Hz$",
                   re.MULTILINE)

# Ring start phases in cycles: -0.25 is the phase that en low holds.
PHASES = [-0.25 + index / 16 for index in range(16)]

# The least overlap of two adjacent bands, in % of the narrower, at the coarse step that the coarse ramp crosses.
# It stands at the specification's floor of 10 %, the least that a ring meeting the band_overlap row can give,
# until the ring sweep over the corners' processes and temperatures reads its least figure.
COARSE_OVERLAP_PCT = 10.0

# The divider's delay runs over a ring period at 4.8 GHz in the position cases.
SCENARIOS = (
    [("cold", {"fref": 3e8, "phase": phase}) for phase in PHASES]
    + [("cold", {"fref": 2e8, "phase": phase}) for phase in PHASES[::2]]
    + [("position", {"fref": 3e8, "skip": skip, "jitter_ps": 8.0, "delay_ps": 20.0 + 16.0 * skip})
       for skip in (0, 4, 8, 12)]
    + [("positions", {"fref": 3e8, "jitter_ps": 8.0, "delay_ps": 30.0}),
       ("positions", {"fref": 2e8, "jitter_ps": 8.0, "delay_ps": 150.0})]
    + [("parking", {"fref": 3e8, "jitter_ps": 8.0, "delay_ps": 30.0})]
    + [("hold", {"fref": 3e8, "skip": skip, "jitter_ps": 8.0, "delay_ps": 20.0 + 13.0 * skip,
                 "metastable_ps": 10.0}) for skip in (3, 11)]
    + [("sweep", {"fref": fref, "jitter_ps": 8.0, "delay_ps": 20.0, "metastable_ps": 10.0}) for fref in (3e8, 2e8)]
    + [("loss", {"fref": 3e8}), ("loss", {"fref": 2e8}), ("jump", {"fref": 3e8}), ("ramp", {"fref": 3e8, "start_c": 125, "lock_band": 17, "lock_code": 350}),
       ("coarse", {"fref": 3e8, "coarse_overlap_pct": COARSE_OVERLAP_PCT, "start_c": -40, "lock_band": 16,
                   "lock_code": 300}),
       ("coarse", {"fref": 3e8, "coarse_overlap_pct": COARSE_OVERLAP_PCT, "start_c": 125, "lock_band": 15,
                   "lock_code": 360}),
       ("coarse", {"fref": 3e8, "coarse_overlap_pct": COARSE_OVERLAP_PCT, "start_c": -40, "lock_band": 15,
                   "lock_code": 280, "within": 1}),
       ("order", {"fref": 3e8, "band_low_hz": 3.275e9, "coarse_step": 0.83}),
       ("registers", {"fref": 3e8}), ("unreachable", {"fref": 3e8, "band_low_hz": 0.9e9}),
       ("unreachable", {"fref": 3e8, "band_low_hz": 5.5e9}),
       ("calibration", {"offset_ps": 7.3}), ("calibration", {"offset_ps": -9.1}),
       ("calibration", {"offset_ps": 14.0}), ("calibration", {"offset_ps": -14.0}),
       ("calibration", {"offset_ps": -15.5}),
       ("saturated", {"offset_ps": 20.0}), ("saturated", {"offset_ps": -20.0}),
       ("saturated", {"offset_ps": 20.0, "later_ps": 10.0})]
)

# scenarios run side by side, one vvp run each, at most 4; the count changes the wall time only
WORKERS = 4


class BenchFailed(Exception):
    pass


def compile_bench(folder, top, sources, binary):
    build = subprocess.run([*IVERILOG, "-s", top, "-o", str(binary), *map(str, sources)], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{top}.iverilog.log").write_text(build.stdout)
    if build.returncode != 0 or not binary.exists():
        raise BenchFailed(f"{top} did not compile: " + build.stdout.strip()[-600:])


def simulate(binary, plusargs):
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    if run.returncode != 0 or re.search(r"^(ERROR|FATAL|VVP ERROR)|\$fatal", run.stdout, re.MULTILINE):
        raise BenchFailed(f"vvp {' '.join(plusargs)} failed: " + run.stdout.strip()[-600:])
    return run.stdout


def scenario_result(text, name):
    """(passed, failed checks) from a scenario's log; a missing or second result line is an error."""
    found = RESULT.findall(text)
    if len(found) != 1 or found[0][0] != name:
        raise BenchFailed(f"scenario {name}: no single result line in its log")
    _, verdict, checks = found[0]
    if (verdict == "pass") != (int(checks) == 0):
        raise BenchFailed(f"scenario {name}: result line contradicts itself")
    return verdict == "pass", int(checks)


def reset_unknowns(text):
    found = RESET.findall(text)
    if len(found) != 1:
        raise BenchFailed("reset test: no single reset_unknowns line")
    return int(found[0])


def lock_time(text):
    """(MHz, microseconds) of a cold start; a start that never locked reads as None."""
    found = LOCK.findall(text)
    if len(found) != 1:
        raise BenchFailed("cold start: no single lock_us line")
    value, megahertz = float(found[0][0]), int(found[0][1])
    return megahertz, (value if value >= 0.0 else None)


def worst_lock(times):
    """The longest lock time, or None when any start never locked or there was none."""
    if not times or any(value is None for value in times):
        return None
    return max(times)


def handover_kicks(text):
    """{hand-over: (kick in ps, frequency step in %, whole)} from a scenario's log.

    The kick is the largest distance of the ring's offset at the injections after a hand-over from the mean of its
    offsets at those before it. The step is the model's free-running frequency after the hand-over over the one
    before. whole is False where the window after the hand-over was cut short, as when lock fell or the injection
    stopped; its kick then counts the injections up to there only, and is None when there were none. A hand-over
    without offsets before it, a whole window without offsets, or a garbled line is an error.
    """
    steps = {}
    offsets = {}
    for line in text.splitlines():
        if line.startswith("kick"):
            found = KICK.match(line)
            if not found:
                raise BenchFailed(f"garbled kick line: {line}")
            kept = offsets.setdefault(int(found[1]), {"before": [], "after": [], "whole": []})
            if found[4]:
                kept["whole"].append(True)
            else:
                kept[found[2]].append(float(found[3]))
        elif line.startswith("handover") and " band " in line:
            found = HANDOVER.match(line)
            if not found or int(found[1]) in steps:
                raise BenchFailed(f"garbled or repeated hand-over line: {line}")
            before, after = float(found[4]), float(found[5])
            if before <= 0.0:
                raise BenchFailed(f"hand-over from a stopped ring: {line}")
            steps[int(found[1])] = 100.0 * (after / before - 1.0)
    if set(offsets) != set(steps):
        raise BenchFailed("kick lines and hand-over lines name different hand-overs")
    kicks = {}
    for index, step in steps.items():
        before, after, whole = offsets[index]["before"], offsets[index]["after"], offsets[index]["whole"]
        if not before or (whole and not after) or len(whole) > 1:
            raise BenchFailed(f"hand-over {index} has no ring offsets on one side or two ends")
        centre = sum(before) / len(before)
        kicks[index] = (max((abs(value - centre) for value in after), default=None), step, bool(whole))
    return kicks


def coarse_overlap(text):
    """The overlap in % of the narrower band that the coarse scenario's model printed for its two bands."""
    found = SPANS.findall(text)
    if len(found) != 1:
        raise BenchFailed("coarse: no single line of the bands' spans")
    low_band, high_band, *ends = found[0]
    if int(high_band) != int(low_band) + 1:
        raise BenchFailed("coarse: the spans are not of adjacent bands")
    ends = [float(value) for value in ends]
    return overlap_pct((ends[0], ends[1]), (ends[2], ends[3]))


def label(name, values):
    return " ".join([name] + [f"{key}={value:g}" for key, value in values.items()])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("--sampler", help="a sampler model file in place of model/sv/sampler.sv, only while "
                                          "designing")
    parser.add_argument("--only", help="run only the scenarios of this name, only while designing")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LOGIC_WORKERS", WORKERS)),
                        choices=range(1, WORKERS + 1), help="scenarios run side by side (LOGIC_WORKERS)")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.time()

    model = sorted((ROOT / "model/sv").glob("*.sv"))
    if args.sampler:
        model = [path for path in model if path.name != "sampler.sv"] + [pathlib.Path(args.sampler).resolve()]
    rtl = [ROOT / path for path in RTL]
    scenarios_binary = folder / "logic_tb.vvp"
    reset_binary = folder / "logic_reset_tb.vvp"
    compile_bench(folder, "logic_tb", [ROOT / "tests/logic_tb.sv", *model, *rtl], scenarios_binary)
    compile_bench(folder, "logic_reset_tb", [ROOT / "tests/logic_reset_tb.sv", *rtl], reset_binary)

    failures = 0
    locks = {}
    kicks = []
    log = []
    chosen = [(name, values) for name, values in SCENARIOS if not args.only or name == args.only]

    def scenario(case):
        name, values = case
        return simulate(scenarios_binary, [f"+scenario={name}"] + [f"+{key}={value}" for key, value in values.items()])

    # the scenarios are independent runs of one binary, side by side; they are read in the table's order
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        texts = list(pool.map(scenario, chosen))
    for (name, values), text in zip(chosen, texts):
        log.append(f"==== {label(name, values)}\n{text}")
        passed, checks = scenario_result(text, name)
        if not passed:
            failures += 1
        if name == "cold":
            megahertz, microseconds = lock_time(text)
            locks.setdefault(megahertz, []).append(microseconds)
        if name == "coarse":
            overlap = coarse_overlap(text)
            if abs(overlap - values["coarse_overlap_pct"]) > 0.01:
                raise BenchFailed(f"coarse: the model's bands overlap by {overlap:.3f} %, not "
                                  f"{values['coarse_overlap_pct']:g} %")
        details = [line for line in text.splitlines()
                   if line.startswith(("check failed", f"{name}:", "lock_us", "handover"))]
        print(f"scenario {label(name, values)}: {'pass' if passed else f'FAIL ({checks} checks)'}")
        for line in details:
            print(f"    {line}")
        if name == "coarse":
            print(f"    coarse: the model's bands overlap by {overlap:.2f} % at the ring bench's gain")
        for index, (kick, step, whole) in sorted(handover_kicks(text).items()):
            kick_text = "no injection after it" if kick is None else f"kick {kick:.2f} ps"
            cut = "" if whole else ", window cut short (lock fell, the injection stopped or the next hand-over came)"
            print(f"    hand-over {index}: {kick_text}, frequency step {step:+.3f} %{cut}")
            kicks.append((kick, step, whole))
        if name in ("ramp", "coarse") and not any(line.startswith("handover") for line in text.splitlines()):
            raise BenchFailed(f"scenario {name}: no hand-over to read a kick from")

    text = simulate(reset_binary, [])
    log.append(f"==== reset\n{text}")
    unknowns = reset_unknowns(text)
    (folder / "logic_bench.log").write_text("\n".join(log))

    for megahertz, times in sorted(locks.items()):
        worst = worst_lock(times)
        worst = "never" if worst is None else f"{worst:.3f}"
        print(f"cold start, reset release to lock, model, {megahertz} MHz: lock_us {worst} (worst of {len(times)} "
              "ring phases)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.time() - begun:.1f} s")
    if kicks:
        step = max((step for _, step, _ in kicks), key=abs)
        print(f"largest frequency step at a hand-over, model: {step:+.3f} %")
        print(f"hand-overs whose window was cut short: {sum(not whole for _, _, whole in kicks)} of {len(kicks)}")
        whole = [kick for kick, _, complete in kicks if complete]
        if whole:
            print(f"handover_kick_ps = {max(whole):.2f}")
        else:
            print("no hand-over held its injections through the kick's window, so no kick is read")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchFailed as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
