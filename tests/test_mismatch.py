import pathlib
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


def test_every_device_gets_a_fixed_offset():
    first = mismatch.with_mismatch(CELL, "inv", 7, 0.01, rename="inv_s7")
    again = mismatch.with_mismatch(CELL, "inv", 7, 0.01, rename="inv_s7")
    other = mismatch.with_mismatch(CELL, "inv", 8, 0.01, rename="inv_s8")
    assert first == again
    assert offsets(first) != offsets(other)
    assert len(offsets(first)) == 2
    assert first.startswith(".subckt inv_s7 a y vdd vss")
    assert first.rstrip().endswith(".ends inv_s7")
    assert "; pull-up" in first
    assert "Cw y vss {cw}\n" in first
    assert "Nx" not in first


def test_spread_is_the_asked_sigma():
    values = []
    for seed in range(400):
        values += offsets(mismatch.with_mismatch(CELL, "inv", seed, 0.01))
    spread = sum(value * value for value in values) / len(values)
    assert spread ** 0.5 == pytest.approx(0.01, rel=0.1)


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(ValueError):
        mismatch.with_mismatch(CELL, "nand", 1, 0.01)
    seeded = mismatch.with_mismatch(CELL, "inv", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(seeded, "inv", 1, 0.01)
    with pytest.raises(ValueError):
        mismatch.with_mismatch(".subckt inv a\nNn a a 0 0 nmos_rvt l=20n nfin=1\n", "inv", 1, 0.01)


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
