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
    assert offset.toff_ps(1) - offset.toff_ps(0) == 0.15625
    assert f"repeat {offset.STEPS}\n  setplot const\n  let mid" in offset.DECK.read_text()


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
    for null in list(generator.uniform(280, 330, 24)) + [300.02, 300.98, 301.5]:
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
    for null in generator.normal(305, 12, 32):
        found = search(null, prior, scale=generator.uniform(50, 200))
        exact.append(len(found.probes))
        scouts.append(len(found.scouts))
        prior.learn(found)
    assert numpy.mean(exact[4:]) <= 4.5
    assert numpy.mean(scouts[4:]) <= offset.SCOUT_LIMIT
    assert max(exact) <= offset.GUIDED_LIMIT + offset.STEPS


def test_calibrated_seeds_need_about_three_runs():
    prior = offset.Prior()
    generator = numpy.random.default_rng(7)
    runs = []
    for null in generator.normal(330, 2, 32):
        found = search(null, prior, scale=generator.uniform(50, 200))
        runs.append(len(found.probes) + len(found.scouts))
        prior.learn(found)
    assert numpy.mean(runs[4:]) <= 3.5


@pytest.mark.parametrize("null, message", [(0.5, "below"), (offset.POINTS - 0.5, "above")])
def test_null_outside_the_range_fails(null, message):
    found = search(null, offset.Prior())
    with pytest.raises(RuntimeError, match=message):
        found.null_ps()


def test_decisions_out_of_order_fail():
    found = offset.Search(offset.Prior())
    found.add(300, fake(300, 305.5))
    with pytest.raises(RuntimeError, match="monotonic"):
        found.add(290, fake(290, 285.5))


def test_a_point_is_run_once():
    found = offset.Search(offset.Prior())
    found.add(300, fake(300, 295.5))
    with pytest.raises(ValueError):
        found.add(300, fake(300, 295.5))


def test_exact_runs_repeat_the_bisection_transient():
    deck = offset.probe_deck("* netlist\n", 301, exact=True, code=37)
    assert "alterparam toff = 7.03125e-12\n" in deck
    assert "alterparam otrim = 37\n" in deck
    assert "alterparam cal = 0\n" in deck
    assert f"tran {offset.EXACT_STEP} $&tfinish\n" in deck
    assert f"tran {offset.EXACT_STEP} $&tfinish\n" in offset.DECK.read_text()
    assert f"tran {offset.SCOUT_STEP} $&tfinish\n" in offset.probe_deck("* netlist\n", 301, exact=False, code=37)


def test_trim_trials_repeat_the_calibration_transient():
    deck = offset.trial_deck("* netlist\n", 37)
    assert "alterparam cal = 1\n" in deck
    assert "alterparam toff = 0\n" in deck
    assert "alterparam otrim = 37\n" in deck
    assert f"tran {offset.CAL_STEP} $&tfinish\n" in deck
    assert "meas tran decision find v(dec) at=$&tread\n" in deck
    assert "meas tran decision find v(dec) at=$&tread\n" in offset.DECK.read_text()
    assert "Nshort_an short_a0 inj short_a4 " in deck and "Nshort_bn short_b0 inj short_b4 " in deck


def test_calibration_short_copies_the_ring_segments_it_names():
    ring = (pathlib.Path(__file__).resolve().parent.parent / "analog/ring.sp").read_text()

    def sizes(text, names):
        found = {}
        for line in text.splitlines():
            fields = line.split(";")[0].split()
            if fields and fields[0] in names:
                found[names[fields[0]]] = fields[-1] if fields[0][0] == "N" else fields[3]
        return found

    ring_names = {"Ra0": "a0", "Ra4": "a4", "Nan": "an", "Nap": "ap", "Rb0": "b0", "Rb4": "b4", "Nbn": "bn"}
    copy_names = {"Rshort_a0": "a0", "Rshort_a4": "a4", "Nshort_an": "an", "Nshort_ap": "ap", "Rshort_b0": "b0",
                  "Rshort_b4": "b4", "Nshort_bn": "bn"}
    assert sizes(offset.SHORT, copy_names) == sizes(ring, ring_names)
    assert len(sizes(ring, ring_names)) == len(ring_names)
    assert "Nshort" not in offset.probe_deck("* netlist\n", 301, exact=True, code=37)
    bisection = (offset.DECK.read_text())
    assert "let weight = 32\n" in bisection
    assert f"tran {offset.CAL_STEP} $&tfinish\n" in bisection


def sar(decide):
    """The logic's SAR over the trim bits from the MSB; decide(code) is True while the offset reads positive."""
    code = 0
    for bit in reversed(range(offset.TRIM_BITS)):
        trial = code + (1 << bit)
        if decide(trial):
            code = trial
    return code


def offset_reader(offset_lsb):
    """Decisions of a sampler whose offset falls one unit a code and crosses zero at code OFFSET_LSB."""
    return lambda code: offset_lsb - code > 0


@pytest.mark.parametrize("offset_lsb, code", [(37.5, 37), (31.5, 31), (0.5, 0), (-4.0, 0), (62.5, 62), (70.0, 63),
                                              (16.5, 16), (15.5, 15)])
def test_sar_ends_on_the_last_code_that_reads_positive(offset_lsb, code):
    assert sar(offset_reader(offset_lsb)) == code


def test_sar_asks_from_the_msb():
    asked = []

    def decide(code):
        asked.append(code)
        return code < 20

    assert sar(decide) == 19
    assert asked == [32, 16, 24, 20, 18, 19]


def trim_search(offset_lsb, prior, scale=8.0):
    """calibrate()'s search on a sampler whose offset crosses zero at code OFFSET_LSB, and its trial count."""
    found = offset.Search(prior)
    while not found.done():
        code, _ = found.next_run()
        distance = max(abs(code - offset_lsb), 1e-6)
        resolve = 1e-12 * (offset.TAU_PS * math.log(1 + scale / distance) + 12.0)
        found.add(code, offset.Probe(early=offset_reader(offset_lsb)(code), shift=None, resolve=resolve))
    prior.learn(found)
    return found.bracket()[0], len(found.probes)


def test_trim_search_ends_on_the_sars_code_in_fewer_trials():
    prior = offset.Prior(offset.TRIM_TOP + 1)
    generator = numpy.random.default_rng(11)
    trials = []
    for offset_lsb in [31.4] + list(generator.normal(30, 7, 32)) + [0.5, -4.0, 62.5, 70.0, 16.5, 15.5, 31.5, 32.5]:
        code, count = trim_search(offset_lsb, prior, scale=generator.uniform(5, 12))
        assert code == sar(offset_reader(offset_lsb))
        trials.append(count)
    assert numpy.mean(trials[5:33]) <= 3.5
    assert max(trials) <= offset.GUIDED_LIMIT + offset.TRIM_BITS


def test_summary_picks_the_seed_farthest_from_the_mean_of_either_sign():
    nulls = {1: 4.0, 2: 5.0, 3: 2.5, 4: 4.5}
    codes = {1: 31, 2: 30, 3: 0, 4: 63}
    figures = offset.summary(nulls, codes)
    assert figures["worst_seed"] == "3"
    assert figures["null_mean_ps"] == "4.000"
    assert float(figures["sampler_offset_ps"]) == pytest.approx(3 * numpy.std([4.0, 5.0, 2.5, 4.5], ddof=1), abs=1e-3)
    assert figures["saturated_seeds"] == "2"
    assert (figures["otrim_low"], figures["otrim_high"]) == ("0", "63")
    flipped = offset.summary({1: 4.0, 2: 3.0, 3: 5.5, 4: 3.5}, {1: 31, 2: 32, 3: 33, 4: 30})
    assert flipped["worst_seed"] == "3"
    assert flipped["saturated_seeds"] == "0"


def test_run_deck_takes_the_quick_search_then_ngspice_own(tmp_path, monkeypatch):
    decks, logs = [], ["Error: Transient op failed, timestep too small\n", "shift = 1e-12\n"]

    def run(deck, cwd, env=None):
        decks.append((pathlib.Path(cwd) / deck).read_text())
        return logs.pop(0), 0, 0.0, 0.0

    monkeypatch.setattr(offset, "ngspice", run)
    assert offset.run_deck(tmp_path, "probe", "* title\nR1 a 0 1\n", "here") == "shift = 1e-12\n"
    assert decks[0].startswith("* title\n.option gminsteps=3\n") and decks[1] == "* title\nR1 a 0 1\n"
    logs[:] = ["Error: Transient op failed\n", "Error: Transient op failed\n"]
    with pytest.raises(RuntimeError):
        offset.run_deck(tmp_path, "probe", "* title\nR1 a 0 1\n", "here")
