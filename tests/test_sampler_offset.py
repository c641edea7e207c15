import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import sampler_offset as offset  # noqa: E402

PRINTED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
cross               =  2.572031e-10
shift = 4.9372134568e-12
decision = 6.9999000000e-01
threshold = 3.5000000000e-01
resolve = 3.3969100000e-11
"""


def fake(point, null, scale=100.0):
    """A run of a seed whose null lies at the fractional grid point NULL."""
    distance = max(abs(point - null), 1e-6)
    resolve = offset.TAU_PS * math.log(1 + scale / distance) + 12.0
    return offset.Probe(early=point < null, shift=1e-12 * (offset.toff_ps(point) - 2.0), resolve=1e-12 * resolve)


def bisection(null):
    low, high = 0, offset.POINTS
    for _ in range(offset.STEPS):
        middle = (low + high) // 2
        if middle < null:
            low = middle
        else:
            high = middle
    return low, high


def search(null, prior, bias=0.4, scale=100.0):
    found = offset.Search(prior)
    while not found.done():
        point, exact = found.next_run()
        found.add(point, fake(point, null if exact else null - bias, scale), exact)
    return found


def test_grid_matches_the_bisection_range():
    assert offset.toff_ps(0) == -40.0
    assert offset.toff_ps(offset.POINTS) == 40.0
    assert offset.toff_ps(1) - offset.toff_ps(0) == 0.078125


def test_seed_list():
    assert offset.seed_list("1-3,7") == [1, 2, 3, 7]
    assert offset.seed_list("5") == [5]
    with pytest.raises(ValueError):
        offset.seed_list("x")


def test_printed_values_are_read():
    probe = offset.parse_probe(PRINTED)
    assert probe.early
    assert probe.shift == pytest.approx(4.9372134568e-12)
    assert probe.resolve == pytest.approx(3.39691e-11)
    late = offset.parse_probe(PRINTED.replace("decision = 6.9999000000e-01", "decision = 1.0e-07"))
    assert not late.early


@pytest.mark.parametrize("text", [
    PRINTED.replace("resolve = 3.3969100000e-11\n", ""),
    PRINTED.replace("shift = 4.9372134568e-12", "shift = 4.93x"),
    PRINTED.replace("decision = 6.9999000000e-01", "decision = nan"),
    PRINTED + "shift = 1.0e-12\n",
    "",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(ValueError):
        offset.parse_probe(text)


def test_locate_from_two_sides_and_from_one():
    early = offset.Sighting(600.0, True, 0.1)
    late = offset.Sighting(610.0, False, 0.4)
    assert offset.locate([early, late], None) == pytest.approx(602.0)
    farther = offset.Sighting(590.0, True, 0.6)
    assert offset.locate([early, farther], None) == pytest.approx(602.0)
    assert offset.locate([early], 30.0) == pytest.approx(603.0)
    assert offset.locate([early], None) is None
    assert offset.locate([offset.Sighting(611.0, True, 0.1), late], 30.0) is None


def test_search_ends_on_the_bisection_pair():
    prior = offset.Prior()
    generator = numpy.random.default_rng(3)
    for null in list(generator.uniform(560, 660, 24)) + [600.02, 600.98, 601.5]:
        found = search(null, prior)
        assert found.bracket() == bisection(null)
        low, high = found.bracket()
        expected = 1e12 * (fake(low, null).shift + fake(high, null).shift) / 2
        assert found.null_ps() == pytest.approx(expected)
        prior.learn(found)


def test_search_needs_few_exact_runs_once_it_has_learned():
    prior = offset.Prior()
    generator = numpy.random.default_rng(5)
    exact = []
    scouts = []
    for null in generator.normal(610, 25, 32):
        found = search(null, prior, scale=generator.uniform(50, 200))
        exact.append(len(found.probes))
        scouts.append(len(found.scouts))
        prior.learn(found)
    assert numpy.mean(exact[4:]) <= 2.5
    assert numpy.mean(scouts[4:]) <= 3
    assert max(exact) <= offset.GUIDED_LIMIT + offset.STEPS


@pytest.mark.parametrize("null, message", [(0.5, "below"), (1023.5, "above")])
def test_null_outside_the_range_fails(null, message):
    found = search(null, offset.Prior())
    with pytest.raises(RuntimeError, match=message):
        found.null_ps()


def test_decisions_out_of_order_fail():
    found = offset.Search(offset.Prior())
    found.add(600, fake(600, 610.5))
    with pytest.raises(RuntimeError, match="monotonic"):
        found.add(580, fake(580, 570.5))


def test_a_point_is_run_once():
    found = offset.Search(offset.Prior())
    found.add(600, fake(600, 590.5))
    with pytest.raises(ValueError):
        found.add(600, fake(600, 590.5))


def test_exact_runs_repeat_the_bisection_transient():
    deck = offset.probe_deck("* netlist\n", 603, exact=True)
    assert "alterparam toff = 7.109375e-12\n" in deck
    assert "tran 0.5p $&tfinish\n" in deck
    assert f"tran {offset.SCOUT_STEP} $&tfinish\n" in offset.probe_deck("* netlist\n", 603, exact=False)
