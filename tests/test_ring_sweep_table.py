import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import ring_sweep_table  # noqa: E402

SETTINGS = {"tt": ("TT", 0.7, 1.0), "ss_cold": ("SS", 0.665, 1.2), "ff_hot": ("FF", 0.735, 0.8)}
TEMPERATURES = {"m40": -40, "25": 25, "125": 125}


def log(fmin, fmax, overlap, pair=(23, 24)):
    return (f"* band 0 code 0: {fmin:.4f} GHz\n* bands {pair[0]} and {pair[1]} overlap by {overlap:.1f} %\n"
            f"* least overlap between bands {pair[0]} and {pair[1]}\n"
            "* 30 runs, 49.1 ns simulated, 29297 time points, 96588 Newton iterations, 839.5 s of ngspice CPU\n"
            f"fmin_ghz = {fmin}\nfmax_ghz = {fmax}\noverlap_pct = {overlap}\n")


def sweep(folder, logs=None, commit="abc1234", skip=()):
    for corner, (model, vdd, passives) in SETTINGS.items():
        for token, temp in TEMPERATURES.items():
            if (corner, token) in skip:
                continue
            path = folder / f"ring_sweep.{corner}.{token}"
            path.mkdir()
            (path / "header.spice").write_text(f".include /pdk/models/ngspice/7nm_{model}.pm\n.temp {temp}\n"
                                               f".param vdd={vdd}\n.param rs={passives}\n.param cs={passives}\n"
                                               ".param cw=1.5e-16\n")
            (path / "commit.txt").write_text(commit + "\n")
            text = (logs or {}).get((corner, token), log(2.5, 6.0, 40.0))
            (path / "command.log").write_text(text)


def rows(text):
    return [line for line in text.splitlines() if line.startswith(("| tt:", "| ss_cold:", "| ff_hot:"))]


def test_nine_rows_in_corner_and_temperature_order_with_their_figures(tmp_path):
    sweep(tmp_path, {("ss_cold", "125"): log(1.5, 5.1, 12.5, (15, 16))}, commit="def5678-dirty")
    found = rows(ring_sweep_table.markdown(tmp_path))
    assert len(found) == 9
    assert found[0].startswith("| tt: tt, 0.7 V, R and C x1 | -40 °C |")
    assert found[5] == ("| ss_cold: ss, 0.665 V, R and C x1.2 | 125 °C | 1.500 | 5.100 | 12.5 % | 15 and 16 | yes | "
                        "none | 30, 840 s | def5678-dirty |")
    assert found[8].startswith("| ff_hot: ff, 0.735 V, R and C x0.8 | 125 °C |")


@pytest.mark.parametrize("figures", [(3.3, 5.0, 20.0), (2.5, 4.7, 20.0), (2.5, 5.0, 9.9)])
def test_each_row_missed_reads_no(tmp_path, figures):
    sweep(tmp_path, {("ff_hot", "m40"): log(*figures)})
    assert "| no |" in rows(ring_sweep_table.markdown(tmp_path))[6]


def test_a_stopped_run_shows_as_stopped(tmp_path):
    sweep(tmp_path, {("tt", "25"): "ring: band 0 code 0: the ring did not oscillate\n"})
    assert "no figure: the run stopped" in rows(ring_sweep_table.markdown(tmp_path))[1]


def test_a_missing_point_fails(tmp_path):
    sweep(tmp_path, skip={("ff_hot", "25")})
    with pytest.raises(ValueError, match="ring_sweep.ff_hot.25"):
        ring_sweep_table.markdown(tmp_path)


def test_a_garbled_header_fails(tmp_path):
    sweep(tmp_path)
    (tmp_path / "ring_sweep.tt.25" / "header.spice").write_text(".temp 25\n")
    with pytest.raises(ValueError, match="header without"):
        ring_sweep_table.markdown(tmp_path)


def test_the_page_is_written_only_when_every_point_reads(tmp_path, monkeypatch):
    sweep(tmp_path, skip={("tt", "m40")})
    page = tmp_path / "ring_sweep.md"
    monkeypatch.setattr(sys, "argv", ["ring_sweep_table.py", str(tmp_path), "--out", str(page)])
    with pytest.raises(SystemExit, match="ring_sweep.tt.m40"):
        ring_sweep_table.main()
    assert not page.exists()


def test_bands_out_of_order_among_the_measured_neighbours():
    log = ("* band 23 code 0: 3.9518 GHz\n* band 24 code 0: 3.8935 GHz\n* band 22 code 0: 3.7800 GHz\n"
           "* band 23 code 511: 4.6570 GHz\n* band 24 code 511: 4.8000 GHz\n* band 25 code 511: 4.8000 GHz\n"
           "* band 26 code 0: 4.6000 GHz\n")
    assert ring_sweep_table.out_of_order(log) == [(23, 0), (24, 511)]
    assert ring_sweep_table.out_of_order(log.replace("3.8935", "3.9600")) == [(24, 511)]


def test_a_row_names_its_bands_out_of_order(tmp_path):
    text = log(1.5, 6.0, 67.6) + "* band 23 code 0: 3.9518 GHz\n* band 24 code 0: 3.8935 GHz\n"
    sweep(tmp_path, {("ss_cold", "125"): text})
    assert "| 24 under 23 at code 0 |" in rows(ring_sweep_table.markdown(tmp_path))[5]
