#!/usr/bin/env python3
"""The chip's sampler calibration on transistors with the logic co-simulated, for one seed, against the code
that benches/sampler_offset.py finds for the same seed."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from tile import MAX_STEP, ROOT, TRIM_MID, SimulationFailed, Tile, waves  # noqa: E402

RTL = ["rtl/cosim/calibration_cosim.sv", "rtl/sourcelock_logic.sv", "rtl/divider_count.sv", "rtl/loop_control.sv",
       "rtl/tracker.sv", "rtl/skew_servo.sv"]
GAIN = 1

# The bias gets 8 reference cycles in place of 128, which the host's register writes still fit into. Every
# later cycle of the sequence is the chip's own: 16 with the ring running, 16 locking, six bits of five cycles
# and the check's two codes of five.
BIAS_CYCLES = 8
SEQUENCE_CYCLES = 2 + BIAS_CYCLES + 1 + 17 + 17 + 6 * 5 + 2 * 5
SPARE_CYCLES = 4
RESET_RELEASE = 1e-9

OTRIM_BITS = 6
LOGIC_OUTPUTS = ([f"band{bit}" for bit in range(5)] + [f"code{bit}" for bit in range(9)] + ["dither"]
                 + [f"gain{bit}" for bit in range(2)] + [f"trim{bit}" for bit in range(7)]
                 + ["inj_en", "ring_en", "bias_en", "div_rst_n", "cal"] + [f"otrim{bit}" for bit in range(OTRIM_BITS)])
SAVES = (["v(cal)", "v(inj)", "v(p0)", "v(p4)", "v(pol)", "v(dec)"]
         + [f"v(otrim{bit})" for bit in range(OTRIM_BITS)])


def calibrated_code(t, cal, bits, vdd):
    """Attempts and the otrim code that the logic holds after cal's last fall, from the saved waveforms.

    cal must rise and fall at least once and end low; each bit is read 1 ns after the fall, when the code has
    long settled, and must then sit within 10 % of a rail.
    """
    half = vdd / 2
    rises = measure.crossings(t, cal, half, "rise")
    falls = measure.crossings(t, cal, half, "fall")
    if not len(rises) or not len(falls) or falls[-1] < rises[-1]:
        raise ValueError("cal did not rise and fall again")
    moment = falls[-1] + 1e-9
    if moment > t[-1]:
        raise ValueError("the run ends too soon after cal falls")
    code = 0
    for index, wave in enumerate(bits):
        level = float(numpy.interp(moment, t, wave))
        if abs(level - vdd / 2) < 0.4 * vdd:
            raise ValueError(f"otrim bit {index} sits at {level:.3f} V")
        code |= int(level > half) << index
    return len(rises), code


def level_at_pulses(t, p0, inj, vdd, start, stop):
    """Mean and spread of p0 at the injection centres between start and stop, in volts."""
    centres = measure.pulse_centres(t, inj, vdd / 2)
    centres = centres[(centres > start) & (centres < stop)]
    if not len(centres):
        raise ValueError("no injection while cal was high")
    levels = numpy.interp(centres, t, p0)
    return float(numpy.mean(levels)), float(numpy.std(levels)), len(centres)


def compile_logic(folder, band, code, gain):
    binary = folder / "calibration.vvp"
    command = ["iverilog", "-g2012", "-s", "calibration_cosim", "-o", str(binary),
               f"-Pcalibration_cosim.BAND={band}", f"-Pcalibration_cosim.CODE={code}",
               f"-Pcalibration_cosim.GAIN={gain}", f"-Pcalibration_cosim.BIAS_CYCLES={BIAS_CYCLES}",
               *(str(ROOT / path) for path in RTL)]
    run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(run.stdout)
    if run.returncode != 0 or not binary.exists():
        raise SimulationFailed("the logic did not compile: " + run.stdout.strip()[:400])


def deck(tile, seed, stop, name):
    """The tile's reference path and core, as Tile.core_deck wires them, with the logic driving band, code,
    gain, bias_en, ring_en, inj_en, cal and otrim from reset."""
    half, edge = 0.5 / tile.fref, 20e-12

    def square(delay):
        points, level, moment = ["0 0"], 0.0, delay
        while moment < stop:
            points += [f"{moment:.6e} {level}", f"{moment + edge:.6e} {tile.vdd - level}"]
            level = tile.vdd - level
            moment += half
        return " ".join(points)

    logic_nodes = " ".join(f"logic_{node}" for node in LOGIC_OUTPUTS)
    step = min(0.02 / tile.fout, MAX_STEP)
    text = f"""
.include {tile.netlist}
{tile.seeded("sampler", seed)}
Vdd vdd 0 {tile.vdd}
{tile.sources(tile.bits("trim", TRIM_MID, 7))}
Vrst rst_src 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + edge:.3e} {tile.vdd})
Rrst rst_src rst_n 100
Vref_i ref_i_src 0 PWL({square(2e-9)})
Rref_i ref_i_src ref_i 50
Vref_q ref_q_src 0 PWL({square(2e-9 + 0.25 / tile.fref)})
Rref_q ref_q_src ref_q 50
{tile.core_netlist("rx", "xor2", "pulsegen", f"sampler_s{seed}")}

* logic, with the bridges of benches/cosim.inc
.model cosim_sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model cosim_drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=20p t_fall=20p
.model cosim_logic d_cosim simulation="ivlng" sim_args=["calibration.vvp"] delay=1p
Asense [ck_ref dec pol rst_n] [logic_ck_ref logic_dec logic_pol logic_rst_n] cosim_sense
Alogic [logic_ck_ref logic_dec logic_pol logic_rst_n] [{logic_nodes}] cosim_logic
Adrive [{logic_nodes}] [{" ".join(LOGIC_OUTPUTS)}] cosim_drive
{tile.ring_ic()}
.save {" ".join(SAVES)}
.tran {step:.3e} {stop:.6e}
{waves(name, " ".join(SAVES))}
"""
    tile.spice_stepped(name, text, step)
    return measure.read_wrdata(tile.folder / f"{name}.dat", ["time"] + SAVES)


def bench_code(folder, netlist, header, seed, fring):
    """The otrim that benches/sampler_offset.py finds for the seed at the same ring frequency."""
    command = [sys.executable, str(HERE / "sampler_offset.py"), "--cells", str(netlist), "--header", str(header),
               "--corner", os.environ.get("SIGNOFF_CORNER", "tt"), "--seeds", str(seed), "--fring", f"{fring:g}",
               "--out", str(folder / "offset")]
    run = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "sampler_offset.log").write_text(run.stdout)
    found = re.findall(rf"^seed{seed}_otrim = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise SimulationFailed("the offset bench gave no code; see " + str(folder / "sampler_offset.log"))
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="sampler mismatch seed")
    parser.add_argument("--fref", type=float, default=3e8)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/bench/sampler_cal_cosim"))
    args = parser.parse_args()
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"sampler_cal_cosim: run through benches/ngrun --command ({error})")
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        tile = Tile(folder, header, netlist, vdd, args.fref)
        band, exact, _ = tile.quick_preset(GAIN)
        code = int(round(exact))
        compile_logic(folder, band, code, GAIN)
        stop = RESET_RELEASE + 2e-9 + (SEQUENCE_CYCLES + SPARE_CYCLES) / args.fref
        data = deck(tile, args.seed, stop, "calibration")
        attempts, chip = calibrated_code(data["time"], data["v(cal)"],
                                         [data[f"v(otrim{bit})"] for bit in range(OTRIM_BITS)], vdd)
        rises = measure.crossings(data["time"], data["v(cal)"], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data["v(cal)"], vdd / 2, "fall")
        level, spread, pulses = level_at_pulses(data["time"], data["v(p0)"], data["v(inj)"], vdd, rises[-1],
                                                falls[-1])
        polarity = float(numpy.mean(data["v(pol)"][(data["time"] > rises[-1]) & (data["time"] < falls[-1])]))
        bench = bench_code(folder, netlist, header, args.seed, tile.fout)
    except (SimulationFailed, ValueError, OSError) as error:
        sys.exit(f"sampler_cal_cosim: {error}")

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"cal_attempts = {attempts}")
    print(f"cal_p0_v = {level:.4f}")
    print(f"cal_p0_spread_v = {spread:.4f}")
    print(f"cal_pulses = {pulses}")
    print(f"cal_pol_mean_v = {polarity:.3f}")
    print(f"seed{args.seed}_cosim_otrim = {chip}")
    print(f"seed{args.seed}_bench_otrim = {bench}")
    print(f"agree = {int(abs(chip - bench) <= 1)}")
    cpu = sum(seconds for _, seconds in tile.cpu.values())
    print(f"cpu_s = {cpu:.1f}")
    if abs(chip - bench) > 1:
        sys.exit(f"sampler_cal_cosim: the chip's code {chip} and the offset bench's {bench} differ by more than one")


if __name__ == "__main__":
    main()
