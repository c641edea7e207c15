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


HANDOVER_LOG = """handover 1 level 32.9453 to 225.8906 LSB, shift 193, decisions -0.0547 LSB
handover 1 band 16 to 15 at 34.5833 us, lock 1, f 4.800000 to 4.512000 GHz
kick 1 before -1.0000
kick 1 before 1.0000
kick 1 after 2.5000
kick 1 after -3.0000
handover 2 band 15 to 16 at 104.0367 us, lock 1, f 4.800000 to 4.806000 GHz
kick 2 before 2.0000
kick 2 after 0.5000
kick 2 after 3.0000
kick 2 whole
"""


def test_handover_kicks_known_answer():
    kicks = logic_bench.handover_kicks(HANDOVER_LOG)
    # hand-over 1: offsets centred on 0, farthest after is -3; the window was cut short
    assert kicks[1] == pytest.approx((3.0, -6.0, False))
    # hand-over 2: centred on 2, farthest after is 0.5
    assert kicks[2] == pytest.approx((1.5, 0.125, True))
    assert logic_bench.handover_kicks("no hand-over here\n") == {}
    # lock fell before the first injection after hand-over 1: no kick is read there
    cut = HANDOVER_LOG.replace("kick 1 after 2.5000\nkick 1 after -3.0000\n", "")
    assert logic_bench.handover_kicks(cut)[1] == pytest.approx((None, -6.0, False))


@pytest.mark.parametrize("text", [
    HANDOVER_LOG.replace("kick 1 after -3.0000", "kick 1 after"),
    HANDOVER_LOG.replace("kick 2 before 2.0000\n", ""),
    HANDOVER_LOG.replace("kick 2 after 0.5000\nkick 2 after 3.0000\n", ""),
    HANDOVER_LOG.replace("handover 2 band 15 to 16", "handover 2 band 15 to"),
    HANDOVER_LOG.replace("handover 2 band", "handover 1 band"),
    HANDOVER_LOG + "kick 3 after 1.0000\n",
    HANDOVER_LOG + "kick 2 whole\n",
    HANDOVER_LOG.replace("f 4.800000 to 4.806000", "f 0.000000 to 4.806000"),
])
def test_handover_kicks_refuse_a_garbled_or_missing_line(text):
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.handover_kicks(text)


def test_coarse_overlap_reads_the_ring_bench_share():
    # 4.0-4.5 and 4.45-5.0 GHz share 50 MHz of the narrower 500 MHz
    line = "coarse: bands 15 and 16 at gain 1 span 4000000000.0 to 4500000000.0 and 4450000000.0 to 5000000000.0 Hz\n"
    assert logic_bench.coarse_overlap(line) == pytest.approx(10.0)
    # a gap reads negative
    gap = line.replace("4450000000.0", "4550000000.0")
    assert logic_bench.coarse_overlap(gap) == pytest.approx(-50.0 / 4.5)
    for text in ["", line + line, line.replace("and 16", "and 17"), line.replace("4450000000.0", "x")]:
        with pytest.raises(logic_bench.BenchFailed):
            logic_bench.coarse_overlap(text)
