import concurrent.futures
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import model_bench  # noqa: E402
import tile  # noqa: E402

SHARE = 3.6e-4


def linear(ends):
    """A ring whose frequency runs linearly over the DAC between the (code 0, code 511) ends of each band."""
    def frequency(band, code):
        low, high = ends[band]
        return low + (high - low) * code / 511
    return frequency


def spread(mids, share=SHARE):
    """A ring with its mid-code frequency of each band in mids, each code share of it higher."""
    def frequency(band, code):
        return mids[band] * (1 + share * (code - 256))
    return frequency


def code_for(ends, band, target):
    low, high = ends[band]
    return (target - low) / (high - low) * 511


# bands 8 to 11 of 0.2 GHz each, 0.1 GHz apart
LADDER = {band: (3.0e9 + 0.1e9 * (band - 8), 3.2e9 + 0.1e9 * (band - 8)) for band in range(32)}


def test_a_target_just_past_a_bands_top_takes_the_band_above():
    runs = []
    ring = linear(LADDER)
    placed = tile.band_walk(lambda band, code: runs.append(band) or ring(band, code), 8, 3.201e9, 64, lambda _: None)
    assert placed["band"] == 9
    assert placed["code"] == pytest.approx(code_for(LADDER, 9, 3.201e9))
    assert ring(9, placed["code"]) == pytest.approx(3.201e9)
    assert set(runs) == {8, 9}


def test_a_target_just_under_a_bands_bottom_takes_the_band_below():
    ring = linear(LADDER)
    placed = tile.band_walk(ring, 12, 3.399e9, 64, lambda _: None)
    assert placed["band"] == 11
    assert ring(11, placed["code"]) == pytest.approx(3.399e9)
    assert placed["lsb_hz"] == pytest.approx(0.2e9 / 511)


def test_a_code_past_a_rail_takes_the_neighbour_nearer_mid_code():
    ring = linear(LADDER)
    # band 9 holds 3.29 GHz at code 485, past the rail at 479, and band 10 at code 485 - 255.5
    placed = tile.band_walk(ring, 9, 3.29e9, 64, lambda _: None)
    assert placed["band"] == 10 and placed["code"] == pytest.approx(code_for(LADDER, 10, 3.29e9))


def test_a_target_in_a_gap_between_bands_fails():
    ends = {band: (3.0e9 + 0.3e9 * (band - 8), 3.2e9 + 0.3e9 * (band - 8)) for band in range(32)}
    for first in (8, 9):
        with pytest.raises(tile.SimulationFailed, match=r"no band reaches 3\.250 GHz .* between band 8.* band 9"):
            tile.band_walk(linear(ends), first, 3.25e9, 64, lambda _: None)


@pytest.mark.parametrize("target, edge", [(3.2e9, "band 0 would need code -"), (12.0e9, "band 31 would need code ")])
def test_a_target_that_no_band_reaches_fails_at_the_end_band(target, edge):
    mids = {band: 4.0e9 * 1.03 ** band for band in range(32)}
    runs = []
    ring = spread(mids)
    with pytest.raises(tile.SimulationFailed, match=f"no band reaches {target / 1e9:.3f} GHz at this corner: {edge}"):
        tile.band_walk(lambda band, code: runs.append(band) or ring(band, code), 16, target, 64, lambda _: None)
    assert len(runs) <= 2 * 32


def test_a_falling_dac_or_a_dead_ring_fails():
    with pytest.raises(tile.SimulationFailed, match="does not rise"):
        tile.band_walk(spread({8: 3.2e9}, -SHARE), 8, 3.3e9, 64, lambda _: None)
    with pytest.raises(tile.SimulationFailed, match="below 0.80 GHz"):
        tile.band_walk(lambda band, code: 0.0, 8, 3.3e9, 64, lambda _: None)


def test_band_walk_runs_no_mid_code_twice():
    runs = []
    ring = linear(LADDER)
    seen = {8: ring(8, 256)}
    tile.band_walk(lambda band, code: runs.append((band, code)) or ring(band, code), 8, 3.201e9, 64, lambda _: None,
                   seen)
    assert (8, 256) not in runs and len(runs) == len(set(runs))
    assert set(seen) == {8, 9} and seen[9] == pytest.approx(ring(9, 256))


@pytest.fixture
def bench(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt rx in out vdd vss\n.ends rx\n")
    return loop.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 3e8)


def windowed(ring, start=0.3e-9, runs=None):
    """A stand-in for Tile.spice: the frequency deck's log for a ring that starts at start and runs at
    ring(band, code), with only the crossings that fall within the deck's run."""
    def spice(name, body, **_):
        band, code = (int(value) for value in re.match(r"freq_b(\d+)_c(\d+)_p\d+", name).groups())
        stop = float(re.search(r"^\.tran \S+ (\S+)", body, re.M).group(1))
        periods = max(int(value) for value in re.findall(r"rise=(\d+)$", body, re.M)) - 2
        if runs is not None:
            runs.append((band, code, stop))
        lines = []
        for label, rise in (("tstart", 2), ("tend", 2 + periods)):
            moment = start + (rise - 1) / ring(band, code)
            if moment < stop:
                lines.append(f"{label} = {moment:.6e}")
        return "\n".join(lines) + "\n"
    return spice


def test_a_ring_too_slow_for_the_first_window_is_timed_in_a_longer_one(bench, monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "spice", windowed(lambda band, code: 1.0e9, runs=runs))
    assert bench.frequency(8, 256, 1, step="2p") == pytest.approx(1.0e9)
    # the second run lasts as long as the second rise asks for
    assert len(runs) == 2 and runs[0][2] < 2.5e-9 and runs[1][2] == pytest.approx(1.3e-9 + 5 * (1.3e-9 - 50e-12))
    # a ring that does not show its second cycle in the first run waits for the slowest ring at once
    runs.clear()
    monkeypatch.setattr(bench, "spice", windowed(lambda band, code: 0.9e9, start=1.0e-9, runs=runs))
    assert bench.frequency(8, 256, 1, step="2p") == pytest.approx(0.9e9)
    assert len(runs) == 2 and runs[1][2] == pytest.approx(0.5e-9 + 7 / tile.SLOWEST_RING_HZ)
    # a ring at 16 f_ref takes one run
    runs.clear()
    monkeypatch.setattr(bench, "spice", windowed(lambda band, code: 4.8e9, runs=runs))
    assert bench.frequency(17, 256, 1, step="2p") == pytest.approx(4.8e9) and len(runs) == 1
    # slower than the slowest ring: too slow to time
    monkeypatch.setattr(bench, "spice", windowed(lambda band, code: 0.5e9))
    assert bench.frequency(0, 0, 1, step="2p") == 0.0
    monkeypatch.setattr(bench, "spice", lambda name, body, **_: "")
    with pytest.raises(tile.SimulationFailed, match="did not oscillate"):
        bench.frequency(0, 0, 1, step="2p")


# at ss_cold the ring runs at about 0.63 of tt, so the first guess of the quick preset (band 8 at 200 MHz) runs
# near 2 GHz
SLOW_MIDS = {band: 0.63 * 3.2e9 * 1.045 ** (band - 8) for band in range(32)}


@pytest.mark.parametrize("fref", [2e8, 3e8])
def test_quick_preset_times_a_slow_ring_and_walks_to_a_band_that_reaches(bench, monkeypatch, fref):
    bench.fref, bench.fout = fref, 16 * fref
    ring = spread(SLOW_MIDS)
    monkeypatch.setattr(bench, "spice", windowed(lambda band, code: ring(band, code)))
    band, exact, lsb_hz = bench.quick_preset(1)
    assert 0 <= exact <= 511
    # the logs' crossings hold six digits
    assert ring(band, exact) == pytest.approx(bench.fout, rel=1e-5)
    assert lsb_hz == pytest.approx(SLOW_MIDS[band] * SHARE, rel=1e-4)


def test_quick_preset_steps_past_a_band_that_reaches_only_beyond_its_top(bench, monkeypatch):
    # tt at -40 C: band 23 reaches 4.8 GHz only at code 544, band 24's code 0 sits at 4.798 GHz
    mids = {band: value * 4.8e9 / tile.BAND_TABLE[23] / (1 + SHARE * 288) for band, value in tile.BAND_TABLE.items()}
    mids[24] = 4.798e9 / (1 - SHARE * 256)
    monkeypatch.setattr(bench, "frequency", lambda band, code, gain, periods=4, step="1p": spread(mids)(band, code))
    band, exact, _ = bench.quick_preset(1)
    assert band == 24 and exact == pytest.approx(256 + (4.8e9 / mids[24] - 1) / SHARE)


def test_quick_preset_fails_where_no_band_reaches(bench, monkeypatch):
    bench.fref, bench.fout = 2e8, 3.2e9
    mids = {band: 4.2e9 * 1.04 ** band for band in range(32)}
    monkeypatch.setattr(bench, "frequency", lambda band, code, gain, periods=4, step="1p": spread(mids)(band, code))
    with pytest.raises(loop.SimulationFailed, match=r"no band reaches 3\.200 GHz at this corner: band 0 would need"):
        bench.quick_preset(1)


@pytest.fixture
def model(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return model_bench.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.665, 2e8)


def place(model):
    with concurrent.futures.ThreadPoolExecutor(max_workers=model_bench.WORKERS) as pool:
        return model.place(pool)


def test_model_place_times_slow_bands_and_walks_past_a_bands_top(model, monkeypatch):
    # band 15, the binary search's first, runs at 1.5 GHz; band 22 lies nearest 3.2 GHz at mid-code but its DAC
    # reaches only 3.196 GHz, and band 23 holds 3.2 GHz at code 172
    mids = {band: 1.5e9 * 1.1 ** (band - 15) for band in range(32)}
    mids[22], mids[23] = 3.18e9, 3.3e9
    shares = {band: 2e-5 if band == 22 else SHARE for band in range(32)}

    def ring(band, code):
        return mids[band] * (1 + shares[band] * (code - 256))
    monkeypatch.setattr(model, "spice", windowed(ring))
    placed = place(model)
    assert placed["band"] == 23 and ring(23, placed["code"]) == pytest.approx(3.2e9, rel=1e-5)
    # the slow bands of the binary search are timed, so the band table has them all
    assert set(placed["seen_mid_hz"]) == {15, 19, 21, 22, 23}
    for band, value in placed["seen_mid_hz"].items():
        assert value == pytest.approx(mids[band], rel=1e-5)
    low, ratio = model_bench.band_table(placed["seen_mid_hz"], placed["band"], placed["f_mid_hz"])
    assert ratio > 1 and low > 0


def test_model_place_fails_where_no_band_reaches(model, monkeypatch):
    mids = {band: 4.2e9 * 1.04 ** band for band in range(32)}
    monkeypatch.setattr(model, "frequency", lambda band, code, gain, periods=4, step="1p": spread(mids)(band, code))
    with pytest.raises(model_bench.SimulationFailed, match=r"no band reaches 3\.200 GHz"):
        place(model)
