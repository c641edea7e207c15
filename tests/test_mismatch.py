import pathlib
import random
import statistics
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

CELL = """* two cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 ; pull-up
Nn y a vss vss nmos_rvt l=20n nfin=2
Cw y vss {cw}
.ends inv
.subckt other a vdd vss
Nx a a vss vss nmos_rvt l=20n nfin=1
.ends other
"""


def offsets(text):
    return [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]


def by_device(text):
    return {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
            for line in text.splitlines() if "delvtrand=" in line}


def cell(body, name="unit"):
    return f".subckt {name} d g s b\n" + "".join(line + "\n" for line in body) + f".ends {name}\n"


def test_every_device_gets_a_fixed_offset():
    first = mismatch.with_mismatch(CELL, "inv", 7, 0.01, rename="inv_s7")
    again = mismatch.with_mismatch(CELL, "inv", 7, 0.01, rename="inv_s7")
    other = mismatch.with_mismatch(CELL, "inv", 8, 0.01, rename="inv_s8")
    assert first == again
    assert offsets(first) != offsets(other)
    assert len(offsets(first)) == 2
    assert offsets(first)[0] != offsets(first)[1]
    assert first.startswith(".subckt inv_s7 a y vdd vss")
    assert first.rstrip().endswith(".ends inv_s7")
    assert "; pull-up" in first
    assert "Cw y vss {cw}\n" in first
    assert "Nx" not in first


def test_parallel_lines_share_the_draw_of_one_line():
    single = cell(["Nm d g s b nmos_rvt l=20n nfin=6"])
    split = cell([f"Nm{k} d g s b nmos_rvt l=20n nfin=1 ; unit" for k in range(6)])
    swapped = cell([f"Nu{k} {'s g d' if k % 2 else 'd g s'} b nmos_rvt l=20n nfin=1" for k in range(6)])
    for seed in range(20):
        value = offsets(mismatch.with_mismatch(single, "unit", seed, 0.01))
        assert len(value) == 1
        assert offsets(mismatch.with_mismatch(split, "unit", seed, 0.01)) == value * 6
        assert offsets(mismatch.with_mismatch(swapped, "unit", seed, 0.01)) == value * 6


@pytest.mark.parametrize("variant", [
    "Nv x g s b nmos_rvt l=20n nfin=1",
    "Nv d x s b nmos_rvt l=20n nfin=1",
    "Nv d g x b nmos_rvt l=20n nfin=1",
    "Nv d g s x nmos_rvt l=20n nfin=1",
    "Nv d g s b nmos_lvt l=20n nfin=1",
])
def test_one_node_or_model_apart_draws_independently(variant):
    text = cell(["Nr d g s b nmos_rvt l=20n nfin=1", variant])
    pairs = [offsets(mismatch.with_mismatch(text, "unit", seed, 0.01)) for seed in range(400)]
    assert all(first != second for first, second in pairs)
    assert abs(statistics.correlation(*zip(*pairs))) < 0.2


def test_reordering_leaves_every_draw():
    lines = [line for line in CELL.splitlines() if line.startswith("N")][:2]
    lines += [f"Nk{k} n{k} g{k % 3} s{k % 2} b pmos_rvt l=20n nfin=1" for k in range(12)]
    lines += ["Nk12 s0 g0 n0 b pmos_rvt l=20n nfin=1", "Cw n1 vss {cw}"]
    shuffled = lines[:]
    random.Random(3).shuffle(shuffled)
    assert shuffled != lines
    for seed in range(5):
        assert by_device(mismatch.with_mismatch(cell(lines), "unit", seed, 0.01)) == \
            by_device(mismatch.with_mismatch(cell(shuffled), "unit", seed, 0.01))


def test_spread_is_the_asked_sigma():
    text = cell([f"Nq{k} n{k} g b b nmos_rvt l=20n nfin=1" for k in range(50)]
                + [f"Nq{k}a n{k} g b b nmos_rvt l=20n nfin=1" for k in range(50)])
    values = []
    for seed in range(40):
        drawn = by_device(mismatch.with_mismatch(text, "unit", seed, 0.01))
        assert all(drawn[f"Nq{k}"] == drawn[f"Nq{k}a"] for k in range(50))
        values += [drawn[f"Nq{k}"] for k in range(50)]
    spread = (sum(value * value for value in values) / len(values)) ** 0.5
    assert spread == pytest.approx(0.01, rel=0.1)
    assert abs(statistics.fmean(values)) < 0.001


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(ValueError):
        mismatch.with_mismatch(CELL, "nand", 1, 0.01)
    seeded = mismatch.with_mismatch(CELL, "inv", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(seeded, "inv", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(".subckt inv a\nNn a a 0 0 nmos_rvt l=20n nfin=1\n", "inv", 1, 0.01)


def test_garbled_device_or_subcircuit_fails():
    with pytest.raises(ValueError):
        mismatch.with_mismatch(cell(["Nm d g s nmos_rvt l=20n nfin=1"]), "unit", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(cell(["Nm d g s b x nmos_rvt l=20n nfin=1"]), "unit", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(cell(["Nm d g s b nmos_rvt l=20n nfin=1"]).replace(".ends unit", ""), "unit", 1, 0.01)


def test_continued_device_keeps_its_nodes():
    joined = cell(["Nm d g s b nmos_rvt l=20n nfin=2"])
    continued = cell(["Nm d g ; drain and gate", "+ s b nmos_rvt", "+ l=20n nfin=2"])
    seeded = mismatch.with_mismatch(continued, "unit", 4, 0.01)
    assert offsets(seeded) == offsets(mismatch.with_mismatch(joined, "unit", 4, 0.01))
    assert "+ l=20n nfin=2 delvtrand=" in seeded
    assert "Nm d g ; drain and gate\n" in seeded


def test_nested_subcircuits_stay_inside():
    nested = """.subckt outer a vdd vss
.subckt inner a vdd vss
Ni a a vss vss nmos_rvt l=20n nfin=1
.ends inner
Xi a vdd vss inner
No a a vss vss nmos_rvt l=20n nfin=1
.ends outer
"""
    seeded = mismatch.with_mismatch(nested, "outer", 2, 0.01, rename="outer_s2")
    assert len(offsets(seeded)) == 2
    assert seeded.rstrip().endswith(".ends outer_s2")
    assert ".ends inner\n" in seeded
    pairs = [offsets(mismatch.with_mismatch(nested, "outer", seed, 0.01)) for seed in range(100)]
    assert all(first != second for first, second in pairs)
