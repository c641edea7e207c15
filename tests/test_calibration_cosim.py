import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tests/cases/calibration_cosim_tb.sv", "rtl/cosim/calibration_cosim.sv", "rtl/sourcelock_logic.sv",
           "rtl/divider_count.sv", "rtl/loop_control.sv", "rtl/tracker.sv", "rtl/skew_servo.sv"]


def test_manual_start_calibrates_at_the_given_codes(tmp_path):
    binary = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "calibration_cosim_tb", "-o", str(binary), *SOURCES],
                           cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert build.returncode == 0, build.stdout
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    assert run.returncode == 0, run.stdout
    assert "result pass" in run.stdout and "otrim 36, cal 0, status 01" in run.stdout, run.stdout
