import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import noise_budget as budget  # noqa: E402

PERIOD = 208e-12


def kicked_waveform(events, shifts, periods=60, points=100):
    """A sine oscillator whose phase jumps by shifts[k] (seconds, positive late) at events[k]."""
    t = numpy.arange(periods * points) * PERIOD / points
    delay = sum(numpy.where(t > event, shift, 0.0) for event, shift in zip(events, shifts))
    return t, numpy.sin(2 * math.pi * (t - delay) / PERIOD)


def test_kicks_give_back_a_known_isf():
    phases = (numpy.arange(12) + 0.5) / 12
    isf = 0.8e-12 * numpy.sin(2 * math.pi * phases) + 0.1e-12
    events = 5 * PERIOD + numpy.arange(12) * 3 * PERIOD + phases * PERIOD
    # each kick lands a phase after the shifted crossing, so place it against the shifted oscillator
    events = events + numpy.concatenate([[0.0], numpy.cumsum(isf)[:-1]])
    t, v = kicked_waveform(events, isf)
    crossings = measure.crossings(t, v, 0.0, "rise")
    _, period, shifts, found = budget.step_fit(crossings, events, 0.0, 1.05 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert numpy.allclose(shifts, isf, atol=0.01e-12)
    assert numpy.allclose(found, phases, atol=1e-3)


def test_a_late_shift_is_not_read_as_early():
    events = 5 * PERIOD + numpy.array([0.3, 3.6]) * PERIOD
    t, v = kicked_waveform(events, [2e-12, -5e-12], periods=12)
    _, _, shifts, _ = budget.step_fit(measure.crossings(t, v, 0.0, "rise"), events, 0.0, 1.05 * PERIOD)
    assert shifts == pytest.approx([2e-12, -5e-12], abs=0.02e-12)


def test_kicks_without_enough_crossings_or_with_a_number_missing_fail():
    crossings = numpy.arange(20) * PERIOD
    with pytest.raises(budget.BudgetFailed):
        budget.step_fit(crossings, [1.5 * PERIOD], 0.0, 1.05 * PERIOD)
    with pytest.raises(budget.BudgetFailed):
        budget.step_fit(crossings, [10.2 * PERIOD, 10.6 * PERIOD], 0.0, 1.05 * PERIOD)
    with pytest.raises(budget.BudgetFailed):
        budget.step_fit(numpy.append(crossings, numpy.nan), [10.2 * PERIOD], 0.0, 1.05 * PERIOD)


def correction_curve(slow, fast, zero=6e-12, beta=0.75):
    """A correction that rises through zero at `zero` with slope beta and saturates at +slow and -fast."""
    error = numpy.linspace(-0.5, 0.5, 41, endpoint=False) * PERIOD
    corr = numpy.clip(beta * (error - zero), -fast, slow)
    return error, corr


def test_correction_zero_slope_and_both_ranges():
    error, corr = correction_curve(16e-12, 23e-12)
    zero, beta = budget.zero_crossing(error, corr, 0.0, PERIOD / 4)
    assert zero == pytest.approx(6e-12, abs=0.01e-12)
    assert beta == pytest.approx(0.75, rel=1e-6)
    slow, fast = budget.locking_range(error, corr, zero, PERIOD, 8)
    assert slow == pytest.approx(16e-12 / (8 * PERIOD))
    assert fast == pytest.approx(23e-12 / (8 * PERIOD))

    error, corr = correction_curve(23e-12, 16e-12)
    zero, _ = budget.zero_crossing(error, corr, 0.0, PERIOD / 4)
    slow, fast = budget.locking_range(error, corr, zero, PERIOD, 8)
    assert (slow, fast) == pytest.approx((23e-12 / (8 * PERIOD), 16e-12 / (8 * PERIOD)))


def test_isolated_injections_read_as_correction():
    # a ring 10 ps early (injection centre a phase 10/208 after its crossing) pulled 7.5 ps later
    error, corr = budget.correction([10e-12 / PERIOD, 1 - 4e-12 / PERIOD], [7.5e-12, -3e-12], PERIOD)
    assert error == pytest.approx([-10e-12, 4e-12])
    assert corr == pytest.approx([-7.5e-12, 3e-12])


def test_a_correction_that_pushes_away_has_no_stable_zero():
    error, corr = correction_curve(16e-12, 23e-12)
    with pytest.raises(budget.BudgetFailed):
        budget.zero_crossing(error, -corr, 0.0, PERIOD / 4)


def test_integration_of_known_spectra():
    frequency = numpy.geomspace(1e3, 1e9, 200)
    assert budget.integrate(frequency, numpy.full(200, 1e-30), 1e4, 1e8) == pytest.approx(
        math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-6)
    assert budget.integrate(frequency, 1e-20 / frequency ** 2, 1e4, 1e8) == pytest.approx(
        math.sqrt(1e-20 * (1 / 1e4 - 1 / 1e8)), rel=1e-6)
    assert budget.integrate(frequency, 1e-26 / frequency, 1e4, 1e8) == pytest.approx(
        math.sqrt(1e-26 * math.log(1e4)), rel=1e-6)


def test_integration_outside_its_grid_or_of_garbled_values_fails():
    frequency = numpy.geomspace(1e3, 1e9, 20)
    with pytest.raises(budget.BudgetFailed):
        budget.integrate(frequency, numpy.ones(20), 1e2, 1e8)
    with pytest.raises(budget.BudgetFailed):
        budget.integrate(frequency, numpy.ones(19), 1e4, 1e8)
    with pytest.raises(budget.BudgetFailed):
        budget.integrate(frequency, -numpy.ones(20), 1e4, 1e8)
    with pytest.raises(budget.BudgetFailed):
        budget.integrate(frequency[::-1], numpy.ones(20), 1e4, 1e8)


def test_first_order_loop_bandwidth():
    # beta 1 and no delay leave L = g / (z - 1): a first-order loop with its -3 dB point near g rate / 2 pi
    rate = 600e6
    frequency = numpy.geomspace(1e3, 0.49 * rate, 4000)
    for gain in (0.01, 0.02):
        _, _, tracking = budget.loop(frequency, rate, 1.0, gain, 0)
        bw, peaking = budget.bandwidth(frequency, tracking)
        exact = rate / (2 * math.pi) * math.acos(1 - gain ** 2 / (2 * (1 - gain)))
        assert bw == pytest.approx(exact, rel=2e-3)
        assert bw == pytest.approx(gain * rate / (2 * math.pi), rel=0.02)
        assert peaking == 0.0


def test_delay_brings_peaking_and_injection_high_passes_the_ring():
    rate = 600e6
    frequency = numpy.geomspace(1e3, 0.49 * rate, 4000)
    _, _, tracking = budget.loop(frequency, rate, 1.0, 0.3, 3)
    assert budget.bandwidth(frequency, tracking)[1] > 3
    ring, reference, _ = budget.loop(frequency, rate, 0.5, 0.0, 0)
    assert abs(ring[0]) == pytest.approx(2 * math.pi * 1e3 / rate / 0.5, rel=1e-3)
    assert abs(reference[0]) == pytest.approx(1, abs=1e-6)
    with pytest.raises(budget.BudgetFailed):
        budget.loop(frequency, rate, 2.5, 0.1, 3)


def test_bandwidth_of_a_response_that_never_falls_fails():
    frequency = numpy.geomspace(1e3, 1e8, 50)
    with pytest.raises(budget.BudgetFailed):
        budget.bandwidth(frequency, numpy.ones(50))
    with pytest.raises(budget.BudgetFailed):
        budget.bandwidth(frequency, numpy.full(50, 0.3))


def test_ring_spectrum_from_a_flat_isf():
    frequency = numpy.array([1e6, 1e7])
    isf = numpy.full(16, 2e3)
    white, flicker = budget.ring_spectrum(frequency, isf, numpy.full(16, 1e-18), numpy.full(16, 1e-23))
    assert white == pytest.approx(8 * 4e6 * 1e-23 / (2 * math.pi * frequency) ** 2)
    assert flicker == pytest.approx(8 * 4e6 * 1e-18 / frequency / (2 * math.pi * frequency) ** 2)
    # an ISF that averages to zero turns no flicker into phase noise
    _, flicker = budget.ring_spectrum(frequency, isf * numpy.tile([1, -1], 8), numpy.full(16, 1e-18),
                                      numpy.full(16, 1e-23))
    assert flicker == pytest.approx([0, 0], abs=1e-40)


def test_flicker_and_white_split():
    frequency = numpy.geomspace(1e3, 1e11, 41)
    flicker, white = budget.flicker_white(frequency, 3e-18 / frequency + 2e-23)
    assert flicker == pytest.approx(3e-18, rel=1e-3)
    assert white == pytest.approx(2e-23, rel=1e-3)
    with pytest.raises(budget.BudgetFailed):
        budget.flicker_white(frequency[:10], numpy.ones(10))


def test_sigma_delta_and_sampled_white():
    rate = 300e6
    assert budget.sigma_delta([rate / 2], rate)[0] == pytest.approx(4 / 12 * 2 / rate)
    assert budget.sampled_white(1e-24, 600e6, [1e6, 1e7]) == pytest.approx([2e-24 / 600e6] * 2)


def test_periodic_interpolation_wraps():
    values = budget.periodic([0.1, 0.4, 0.6, 0.9], [1.0, 2.0, 3.0, 5.0], [0.0, 0.95, 1.5])
    assert values == pytest.approx([3.0, 4.0, 2.5])
    with pytest.raises(budget.BudgetFailed):
        budget.periodic([0.1, 0.2], [1.0, 2.0], [0.5])


def test_bench_without_its_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches/model_bench.py")], env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert run.returncode != 0
    assert "is not set" in run.stdout


def test_results_table_reads_a_point_and_refuses_a_garbled_one():
    import model_table
    figures, cpu = model_table.read_point("* note\njitter_ps = 11.67\nbw_mhz = 2.01\n"
                                          "* CPU of every simulation of this point: 212.9 s\n")
    assert figures == {"jitter_ps": 11.67, "bw_mhz": 2.01}
    assert cpu == 212.9
    with pytest.raises(ValueError):
        model_table.read_point("jitter_ps = 11.6 ps\n* CPU of every simulation of this point: 1.0 s\n")
    with pytest.raises(ValueError):
        model_table.read_point("jitter_ps = 11.6\n")


def test_results_table_finds_both_layouts_of_a_point(tmp_path):
    import model_table
    (tmp_path / "tt300.out").write_text("x\n")
    assert model_table.point_path(tmp_path, "tt", 300) == tmp_path / "tt300.out"
    assert model_table.point_path(tmp_path, "ss_cold", 200) == tmp_path / "ss_cold_fref_200000000.0" / "command.log"
    point = tmp_path / "ff_hot_fref_300000000.0"
    point.mkdir()
    (point / "command.log").write_text("beta = 0.75\nil_slow_pct = 1.1\n"
                                       "* CPU of every simulation of this point: 200.0 s\n")
    text = model_table.table(tmp_path)
    assert "| ff_hot | 300 |" in text and "| 0.75 | 1.10 |" in text
    assert "| ss_cold | 200 | not run |" in text
    assert model_table.corners() == ["tt", "ss_cold", "ff_hot"]


def test_band_table_recovers_a_geometric_table_anchored_at_the_band():
    seen = {band: 2.0e9 * 1.05 ** band for band in (11, 15, 13, 14)}
    low, ratio = model_bench.band_table(seen, 14, seen[14] * 1.01)
    assert ratio == pytest.approx(1.05)
    assert low * ratio ** 14 == pytest.approx(seen[14] * 1.01)


def test_band_table_needs_two_rising_bands():
    with pytest.raises(ValueError):
        model_bench.band_table({12: 4.0e9}, 12, 4.0e9)
    with pytest.raises(ValueError):
        model_bench.band_table({12: 4.0e9, 13: 3.9e9}, 12, 4.0e9)
    with pytest.raises(ValueError):
        model_bench.band_table({12: 4.0e9, 13: -1.0}, 12, 4.0e9)


def synthetic_fit(beta=0.8):
    frequency = numpy.geomspace(1e3, 1e11, 41)
    phases = (numpy.arange(16) + 0.5) / 16
    return {"fref_hz": 3e8, "fout_hz": 4.8e9, "beta": beta, "lsb_hz": 1.7e6, "ictl_per_lsb_v": -1e-3,
            "period_s": 1 / 4.8e9, "vdd": 0.7, "isf_phase": phases.tolist(),
            "isf_s_per_c": (1e-12 * numpy.sin(2 * math.pi * phases)).tolist(), "bias_phase": phases.tolist(),
            "flicker_a2": [1e-15] * 16, "white_a2_hz": [1e-24] * 16, "dac_frequency": frequency.tolist(),
            "dac_psd": [1e-16] * 41, "path_frequency": frequency.tolist(), "path_psd": [1e-17] * 41}


def test_bandwidth_follows_the_step_and_the_correction_per_injection():
    fit = synthetic_fit()
    one = model_bench.evaluate(fit, 0.015)[0]["bw_mhz"]
    assert model_bench.evaluate(fit, 0.03)[0]["bw_mhz"] == pytest.approx(2 * one, rel=0.1)
    # the linearised loop: bw near K_bb step N dT/dLSB rate / (2 pi beta)
    expected = math.sqrt(2 / math.pi) / 1e-12 * 0.015 * 8 * 1.7e6 / 4.8e9 ** 2 * 6e8 / (2 * math.pi * 0.8)
    assert one * 1e6 == pytest.approx(expected, rel=0.15)
    assert model_bench.evaluate(synthetic_fit(0.4), 0.015)[0]["bw_mhz"] > 1.6 * one
    with pytest.raises(budget.BudgetFailed):
        model_bench.evaluate(fit, 0.0)


def test_sampler_linearised_at_the_error_the_budget_gives_over_the_whole_band():
    fit = synthetic_fit()
    figures, frequency, shaped = model_bench.evaluate(fit, 0.015, None)
    sigma = figures["sigma_e_ps"] * 1e-12
    whole = budget.integrate(frequency, sum(density for _, density in shaped), frequency[0], frequency[-1])
    assert whole == pytest.approx(sigma, rel=1e-3)
    assert figures["sigma_e_ps"] >= figures["jitter_ps"]
    # the same loop linearised at that error by hand, and the bandwidth falls as 1/sigma from the 1 ps figure
    assert model_bench.evaluate(fit, 0.015, sigma)[0]["bw_mhz"] == pytest.approx(figures["bw_mhz"])
    at_1ps = model_bench.evaluate(fit, 0.015)[0]["bw_mhz"]
    assert figures["bw_mhz"] == pytest.approx(at_1ps * 1e-12 / sigma, rel=0.2)


def test_cold_step_in_lsb_of_the_fitted_gain():
    text = "lock_us 5.5 at 300 MHz, phase 0.0, band 18 code 348 gain 0 otrim 31\ntrack_step 24 reach 51 tracking 1\n"
    assert model_bench.cold_step(text) == pytest.approx(24 / 1024 * 1.5 / 2.5)
    assert model_bench.cold_step(text.replace("gain 0", "gain 3")) == pytest.approx(24 / 1024 * 4.5 / 2.5)
    for broken in ["", text.replace("tracking 1", "tracking 0"), text.replace("track_step 24", "track_step 0"),
                   text.replace("gain 0 ", "gain x "), text + "track_step 20 reach 40 tracking 1\n"]:
        with pytest.raises(model_bench.logic_bench.BenchFailed):
            model_bench.cold_step(broken)


def test_worst_takes_the_bandwidth_farthest_from_the_middle_in_both_orders():
    low = ({"jitter_ps": 3.0, "bw_mhz": 0.6, "peaking_db": 0.2},)
    high = ({"jitter_ps": 2.0, "bw_mhz": 1.5, "peaking_db": 0.0},)
    for results in ([low, high], [high, low]):
        chosen = model_bench.worst(results)
        assert chosen["bw_mhz"] == 0.6 and chosen["jitter_ps"] == 3.0 and chosen["peaking_db"] == 0.2
        assert (chosen["bw_low_mhz"], chosen["bw_high_mhz"]) == (0.6, 1.5)
    faster = ({"jitter_ps": 2.0, "bw_mhz": 1.9, "peaking_db": 0.0},)
    for results in ([low, faster], [faster, low]):
        assert model_bench.worst(results)["bw_mhz"] == 1.9
    with pytest.raises(budget.BudgetFailed):
        model_bench.worst([])


def test_span_from_the_locking_range():
    assert model_bench.span(0.01, 0.8) == pytest.approx(0.1)
    assert model_bench.span(0.05, 0.5) == 0.25
    for il_slow, beta in ((0.01, 0.0), (0.0, 0.8), (-0.01, 0.8)):
        with pytest.raises(ValueError):
            model_bench.span(il_slow, beta)


@pytest.mark.parametrize("fout, scale", [(4.8e9, 1.0), (3.2e9, 1.0), (4.8e9, 0.85), (3.2e9, 1.15), (4.8e9, 0.57),
                                         (3.2e9, 1.9)])
def test_the_run_ahead_places_as_the_serial_search_does(fout, scale):
    import concurrent.futures
    import threading
    from tile import BAND_TABLE

    bench = model_bench.Bench.__new__(model_bench.Bench)
    bench.fout = fout
    bench.note = lambda text: None
    lock = threading.Lock()
    calls = []

    def frequency(band, code, gain=model_bench.GAIN, step="2p"):
        with lock:
            calls.append((band, code))
        # a band table out of the tt one's shape by up to 2 %, with a steeper DAC than the guess
        return scale * BAND_TABLE[band] * (1 + 4e-4 * (code - 256)) * (1 + 0.004 * ((band * 7) % 5 - 2))

    bench.frequency = frequency
    try:
        serial = bench.search(frequency, bench.note)
    except model_bench.SimulationFailed as error:
        serial = str(error)
    asked = list(calls)
    calls.clear()
    with concurrent.futures.ThreadPoolExecutor(max_workers=model_bench.WORKERS) as pool:
        try:
            assert bench.place(pool) == serial
        except model_bench.SimulationFailed as error:
            assert str(error) == serial
    assert set(asked) <= set(calls)
    assert len(calls) == len(set(calls)) <= len(asked) + 2


def test_the_run_ahead_asks_for_the_serial_searchs_next_run_first():
    bench = model_bench.Bench.__new__(model_bench.Bench)
    bench.fout = 4.8e9
    known = {(15, 256): 3.9e9}
    assert model_bench.plan(bench.search, {})[0] == (15, 256)
    assert model_bench.plan(bench.search, known)[:2] == [(15, 256), (23, 256)]
