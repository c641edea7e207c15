import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ["rtl/sourcelock_logic.sv", "rtl/divider_count.sv", "rtl/loop_control.sv", "rtl/tracker.sv",
       "rtl/skew_servo.sv"]


def test_top_lints_clean():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sourcelock_logic", *TOP], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode == 0 and "%Warning" not in run.stdout, run.stdout
