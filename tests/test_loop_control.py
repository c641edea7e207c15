import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tests/loop_control_tb.sv", "rtl/loop_control.sv", "rtl/tracker.sv", "rtl/skew_servo.sv"]


def test_search_lands_in_the_right_basin_and_locks(tmp_path):
    binary = tmp_path / "loop_control_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "loop_control_tb", "-o", str(binary),
                    *SOURCES], cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    assert run.returncode == 0 and "PASS" in run.stdout, run.stdout


COSIM = ["tests/cases/cosim_restore_tb.sv", "rtl/cosim/loop_cosim.sv", "rtl/loop_control.sv", "rtl/tracker.sv",
         "rtl/skew_servo.sv"]
PRESET = """band 8
code 297
frac 544
gain 1
trim 41
slip_step 27
settle_cycles 1
acq_cycles 65535
acq_shift 10
track_shift 5
servo 1
freeze 0
restore 1
restore_inj 1
"""


def test_restored_wrapper_holds_a_known_code(tmp_path):
    # the whole deck never resets the logic, so a register that the restore leaves out stays unknown
    binary = tmp_path / "cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_restore_tb", "-o", str(binary),
                    *[str(ROOT / name) for name in COSIM]], cwd=tmp_path, check=True)
    (tmp_path / "preset.txt").write_text(PRESET)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    codes = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("code ")]
    assert run.returncode == 0 and len(codes) == 12, run.stdout
    values = [int(code, 2) for code in codes if set(code) <= {"0", "1"}]
    assert len(values) == 12, run.stdout
    assert all(abs(value - 297) <= 12 for value in values), values
