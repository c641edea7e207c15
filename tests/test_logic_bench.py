import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402


def test_scenario_result_reads_pass_and_fail():
    assert logic_bench.scenario_result("x\nresult cold pass failures 0\n", "cold") == (True, 0)
    assert logic_bench.scenario_result("check failed: a\nresult loss FAIL failures 3\n", "loss") == (False, 3)


@pytest.mark.parametrize("text", ["", "result cold pass failures 0\nresult cold pass failures 0\n",
                                  "result loss pass failures 0\n", "result cold pass failures 2\n",
                                  "result cold FAIL failures 0\n", "result cold passed failures 0\n"])
def test_scenario_result_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.scenario_result(text, "cold")


def test_reset_and_lock_lines():
    assert logic_bench.reset_unknowns("a\nreset_unknowns 3\n") == 3
    assert logic_bench.lock_time("lock_us 5.810 at 300 MHz, phase 0.0\n") == (300, 5.81)
    assert logic_bench.lock_time("lock_us -1.000 at 200 MHz, phase 0.0\n") == (200, None)
    for text in ["", "reset_unknowns x\n", "reset_unknowns 1\nreset_unknowns 0\n"]:
        with pytest.raises(logic_bench.BenchFailed):
            logic_bench.reset_unknowns(text)
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.lock_time("lock_us at 300 MHz\n")


def test_worst_lock_in_both_orders():
    assert logic_bench.worst_lock([5.2, 8.7]) == 8.7
    assert logic_bench.worst_lock([8.7, 5.2]) == 8.7
    assert logic_bench.worst_lock([5.2, None]) is None
    assert logic_bench.worst_lock([]) is None


def test_a_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.compile_bench(tmp_path, "broken", [broken], tmp_path / "broken.vvp")


def test_reset_leaves_nothing_unknown(tmp_path):
    binary = tmp_path / "reset.vvp"
    logic_bench.compile_bench(tmp_path, "logic_reset_tb",
                              [ROOT / "tests/logic_reset_tb.sv", *(ROOT / path for path in logic_bench.RTL)],
                              binary)
    assert logic_bench.reset_unknowns(logic_bench.simulate(binary, [])) == 0


def test_status_state_and_retries_after_reset(tmp_path):
    binary = tmp_path / "reset.vvp"
    logic_bench.compile_bench(tmp_path, "logic_reset_tb",
                              [ROOT / "tests/logic_reset_tb.sv", *(ROOT / path for path in logic_bench.RTL)],
                              binary)
    values = dict(re.findall(r"^reset value (\d+) ([0-9a-f]{2})$", logic_bench.simulate(binary, []), re.MULTILINE))
    assert len(values) == 16
    # status all clear, state parked in BIAS with copy 1, no retries of either kind
    assert (values["7"], values["8"], values["11"]) == ("00", "a0", "00")


def test_calibration_converges_for_both_signs(tmp_path):
    run = subprocess.run([sys.executable, "benches/logic_bench.py", "--out", str(tmp_path), "--only",
                          "calibration", "--sampler", "tests/cases/sampler_stand_in.sv"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode == 0, run.stdout
    assert "failures = 0" in run.stdout and run.stdout.count("scenario calibration") == 5, run.stdout
