"""The tile's real-number model (model/sv) around the loop's own logic, run in Icarus, and its settling figures."""
import pathlib
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "model/sv").glob("*.sv")) + [ROOT / "rtl/loop_control.sv", ROOT / "rtl/tracker.sv",
                                                     ROOT / "rtl/skew_servo.sv"]
TRIM_POINTS = [0, 32, 64, 96, 127]
KEYS = ["fref_hz", "cycles", "fit_band", "fit_code", "fit_hz", "lsb_hz", "beta", "share",
        *[f"skew_trim{code}_ps" for code in TRIM_POINTS], "upstream_ps", "null_ps", "start_phase", "preset_code", "preset_frac", "preset_trim", "slip_step",
        "settle_cycles", "acq_cycles", "acq_shift", "track_shift", "servo", "path_delay_ps", "step_ps"]
# Keys a fit may leave out, with the values that keep the older model: a correction that grows up to the quarter
# cycle, and the tracking step of track_shift rather than the one from the measured reach.
DEFAULTS = {"span": 0.25, "reach_on": 0}
COLUMNS = ["cycle", "time_ps", "state", "inj_en", "tracking", "code", "level", "trim", "ring_cycles",
           "rise_offset_ps", "fall_offset_ps", "rise_early", "fall_early", "rise_pol", "fall_pol"]
FRAC_BITS = 10
INJECT = 3


class ModelFailed(Exception):
    pass


def run(folder, fit):
    """Compile and run the settling testbench in folder with the fit; returns the per-cycle trace."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [key for key in KEYS if key not in fit]
    extra = [key for key in fit if key not in KEYS and key not in DEFAULTS]
    if missing or extra:
        raise ModelFailed(f"model fit: missing {missing}, unknown {extra}")
    fit = {**DEFAULTS, **fit}
    (folder / "model.fit").write_text("".join(f"{key} {float(fit[key])!r}\n" for key in [*KEYS, *DEFAULTS]))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "settle_tb", "-o", "settle.vvp",
                            *map(str, SOURCES)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
    (folder / "iverilog.log").write_text(build.stdout)
    if build.returncode != 0:
        raise ModelFailed("the model did not compile: " + build.stdout.strip()[:400])
    sim = subprocess.run(["vvp", "-n", "settle.vvp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    (folder / "vvp.log").write_text(sim.stdout)
    if sim.returncode != 0 or "cycles done" not in sim.stdout or "ERROR" in sim.stdout.upper().replace(
            "ERRORS", ""):
        raise ModelFailed("the model run failed: " + sim.stdout.strip()[-400:])
    return read_trace(folder / "model_trace.txt")


def read_trace(path):
    """The testbench's trace as named columns; the first cycles, before reset releases, hold x and are dropped."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise ModelFailed(f"{path}: not a model trace")
    rows = [line.split() for line in lines[1:]]
    known = [row for row in rows if "x" not in row and "z" not in row]
    if len(known) < 2:
        raise ModelFailed(f"{path}: fewer than two known cycles")
    if any(len(row) != len(COLUMNS) for row in known):
        raise ModelFailed(f"{path}: a row of the wrong length")
    table = numpy.array(known, dtype=float)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def settled(trace, window):
    """Figures of the last window of cycles against the window before it."""
    if len(trace["cycle"]) < 2 * window:
        raise ModelFailed("the model trace is shorter than two windows")
    last, before = slice(-window, None), slice(-2 * window, -window)
    offsets = 0.5 * (trace["rise_offset_ps"] + trace["fall_offset_ps"])
    figures = {
        "injecting": bool(numpy.all(trace["state"][last] == INJECT) and numpy.all(trace["inj_en"][last] == 1)),
        "tracking_gear": bool(numpy.all(trace["tracking"][last] == 1)),
        "every_sixteen": bool(numpy.all(trace["ring_cycles"][last] == 16)),
        "pol_right": bool(numpy.all(trace["rise_pol"][last] == 1) and numpy.all(trace["fall_pol"][last] == 1)),
        "offset_ps": float(numpy.mean(offsets[last])),
        "drift_ps": float(numpy.mean(offsets[last]) - numpy.mean(offsets[before])),
        "skew_ps": float(numpy.mean(trace["rise_offset_ps"][last] - trace["fall_offset_ps"][last])),
        "rise_early": float(numpy.mean(trace["rise_early"][last])),
        "fall_early": float(numpy.mean(trace["fall_early"][last])),
        "trim_span": int(numpy.ptp(trace["trim"][last])),
        "trim": int(trace["trim"][-1]),
        "level": float(trace["level"][-1]) / (1 << FRAC_BITS),
    }
    return figures
