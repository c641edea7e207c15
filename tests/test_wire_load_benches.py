import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import div16_top  # noqa: E402
import placement  # noqa: E402
import tile  # noqa: E402


def divider(top_hz):
    return lambda fclk: (fclk <= top_hz, 16.0 if fclk <= top_hz else 17.0)


def test_search_brackets_the_top_above_the_start():
    low, high = div16_top.search(divider(13.1e9), note=lambda text: None)
    assert low <= 13.1e9 < high
    assert high / low < 1.013


def test_search_brackets_the_top_below_the_start():
    low, high = div16_top.search(divider(5.0e9), note=lambda text: None)
    assert low <= 5.0e9 < high


def test_search_at_the_ceiling_gives_no_failing_clock():
    assert div16_top.search(divider(1e12), note=lambda text: None) == (div16_top.CEILING_HZ, None)


def test_search_fails_where_nothing_divides():
    with pytest.raises(tile.SimulationFailed, match="does not divide"):
        div16_top.search(divider(1e9), note=lambda text: None)


def square(t, period, delay):
    return numpy.where(((t - delay) % period) < period / 2, 0.7, 0.0)


def test_judge_passes_a_clean_division_and_fails_a_swallowed_clock():
    tclk = 1 / 10e9
    t = numpy.arange(0, 80 * tclk, 0.1e-12)
    i = square(t, 16 * tclk, 0.0)
    q = square(t, 16 * tclk, 4 * tclk)
    assert div16_top.judge(t, i, q, 0.35, tclk) == (True, pytest.approx(16.0, abs=0.005))
    slow = square(t, 17 * tclk, 0.0)
    assert div16_top.judge(t, slow, square(t, 17 * tclk, 4.25 * tclk), 0.35, tclk)[0] is False


def test_placement_takes_the_first_log_with_a_preset_line_and_rounds_the_code(tmp_path):
    first = tmp_path / "loop.log"
    second = tmp_path / "preset.log"
    second.write_text("* preset band 19, code 219.51 (LSB 0.0370 % of f_out)\n")
    assert placement.placement([str(first), str(second)])[:2] == (19, 220)
    first.write_text("* mid-code: band 11 3.1990 GHz\n* preset band 11, code 256.87 (LSB 0.0368 % of f_out)\n")
    assert placement.placement([str(first), str(second)])[:2] == (11, 257)


def test_placement_fails_without_a_preset_line(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("loop: band 19 code 0: the ring did not oscillate\n")
    with pytest.raises(ValueError, match="0 preset lines"):
        placement.placement([str(log)])
