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
