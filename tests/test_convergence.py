# Convergence study tests

import math
from pathlib import Path

import numpy as np
import pytest

from anofit import AnofitError, checks, convergence, runner
from anofit.convergence import Rule, Setting

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "convergence.md"
REDUCED_REPORT = ROOT / "reports" / "convergence-reduced.md"
REDUCED_NETLIST = "build/reduced/comparator.spice"
BENCHES = ROOT / "designs" / "comparator" / "benches"


# judge: a difference just inside each bound passes and one just past it fails, with either figure the larger
@pytest.mark.parametrize("rule, reference, inside, outside", [
    (Rule("abs", 0.010), -3.55225, -3.54235, -3.54215),
    (Rule("abs", 0.010), -3.55225, -3.56215, -3.56235),
    (Rule("rel", 0.005), 3.18, 3.18 * 1.0049, 3.18 * 1.0051),
    (Rule("rel", 0.005), 3.18, 3.18 * 0.9951, 3.18 * 0.9949),
    (Rule("rel", 0.02), 10.5, 10.5 * 1.0199, 10.5 * 1.0201),
    (Rule("rel_or_abs", 0.01, 0.020), 1.5, 1.5195, 1.5205),
    (Rule("rel_or_abs", 0.01, 0.020), 1.5, 1.4805, 1.4795),
    (Rule("rel_or_abs", 0.01, 0.020), 4.0, 4.0399, 4.0401),
    (Rule("rel_or_abs", 0.01, 0.020), 4.0, 3.9601, 3.9599),
    (Rule("count", 1), 30, 31, 32),
    (Rule("count", 1), 30, 29, 28),
])
def test_judge_just_past_each_bound(rule, reference, inside, outside):
    assert convergence.judge(rule, reference, inside)
    assert not convergence.judge(rule, reference, outside)


# the same pairs with reference and candidate swapped: the absolute and count rules are symmetric, and the relative
# rules, taken from the reference, still catch a difference just past the bound
@pytest.mark.parametrize("rule, low, high, passes", [
    (Rule("abs", 0.010), 1.0, 1.0099, True),
    (Rule("abs", 0.010), 1.0, 1.0101, False),
    (Rule("rel", 0.005), 100.0, 100.49, True),
    (Rule("rel", 0.005), 100.0, 100.51, False),
    (Rule("count", 1), 12, 13, True),
    (Rule("count", 1), 12, 14, False),
])
def test_judge_both_orders(rule, low, high, passes):
    assert convergence.judge(rule, low, high) == passes
    assert convergence.judge(rule, high, low) == passes


@pytest.mark.parametrize("reference, candidate", [
    (None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0), (True, 1.0),
])
def test_judge_garbled_figure_fails(reference, candidate):
    with pytest.raises(AnofitError, match="not a figure"):
        convergence.judge(Rule("abs", 0.01), reference, candidate)


def test_judge_needs_counts_and_a_known_rule():
    with pytest.raises(AnofitError, match="not both counts"):
        convergence.judge(Rule("count", 1), 30, 30.5)
    with pytest.raises(AnofitError, match="no kind of rule"):
        convergence.judge(Rule("median", 1), 1.0, 1.0)
    with pytest.raises(AnofitError, match="other than 0"):
        convergence.judge(Rule("rel", 0.01), 0.0, 0.0)


# compare: a figure missing from either run, or garbled, fails its line
def test_compare_missing_or_garbled_figure_fails():
    rows = {"offset_mv": Rule("abs", 0.01), "energy_pj": Rule("rel", 0.005)}
    reference = {"offset_mv": -3.55, "energy_pj": 3.18}
    lines = convergence.compare(rows, reference, {"offset_mv": -3.55})
    assert [line[3] for line in lines] == [True, False]
    assert lines[1][4] == "no figure"
    lines = convergence.compare(rows, {"offset_mv": -3.55, "energy_pj": math.nan}, {"offset_mv": -3.55, "energy_pj": 3.18})
    assert [line[3] for line in lines] == [True, False]
    assert lines[1][4] == "no reference figure"


# the choice: only a setting that agrees at every corner, and of those the cheapest, whichever order they come in
ROWS = {"offset_mv": Rule("abs", 0.010)}
REFERENCE = Setting(1e-4, (("search_step", 0.025),))
COARSE = Setting(1e-4, (("search_step", 5.0),))
MIDDLE = Setting(1e-4, (("search_step", 2.0),))
FINE = Setting(1e-4, (("search_step", 1.0),))
CORNERS = ("tt", "ss_hot")


def results(**figures):
    found = {(REFERENCE, corner): {"offset_mv": 1.0} for corner in CORNERS}
    for name, (tt, ss_hot) in figures.items():
        setting = globals()[name.upper()]
        found[(setting, "tt")] = {"offset_mv": tt}
        found[(setting, "ss_hot")] = {"offset_mv": ss_hot}
    return found


def test_cheapest_accepted_setting_in_both_orders():
    found = results(coarse=(1.0, 1.0), middle=(1.0, 1.0), fine=(1.0, 1.0))
    cost = {(setting, corner): seconds for setting, seconds in ((COARSE, 5), (MIDDLE, 7), (FINE, 9)) for corner in CORNERS}
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (COARSE, MIDDLE, FINE), CORNERS) == COARSE
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (FINE, MIDDLE, COARSE), CORNERS) == COARSE
    cost[(COARSE, "tt")] = 20
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (COARSE, MIDDLE, FINE), CORNERS) == MIDDLE
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (FINE, MIDDLE, COARSE), CORNERS) == MIDDLE


def test_a_setting_that_misses_at_one_corner_is_not_taken():
    found = results(coarse=(1.0, 1.011), fine=(1.0, 1.0))
    cost = {(COARSE, corner): 5 for corner in CORNERS} | {(FINE, corner): 9 for corner in CORNERS}
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (COARSE, FINE), CORNERS) == FINE
    found[(FINE, "tt")] = {"offset_mv": 0.989}
    assert convergence.cheapest(ROWS, found, cost, REFERENCE, (COARSE, FINE), CORNERS) is None


def test_a_setting_that_no_bench_ran_fails():
    found = results(fine=(1.0, 1.0))
    del found[(FINE, "ss_hot")]
    assert not convergence.accepted(ROWS, found, REFERENCE, FINE, CORNERS)
    assert not convergence.accepted(ROWS, results(), REFERENCE, COARSE, CORNERS)
    assert convergence.cheapest(ROWS, found, {}, REFERENCE, (FINE, COARSE), CORNERS) is None
    assert not convergence.accepted(ROWS, results(fine=(1.0, 1.0)), REFERENCE, FINE, ("tt", "ff_cold"))


# deck edits
DECK = """* title
.param max_step=0.1n
.control
set num_threads=1
let search_step = 0.1n
let cycle_step = 0.05n
tran 0.1n 155n 0 $&search_step
.endc
.end
"""


def test_setting_goes_into_the_deck():
    setting = Setting(3e-4, (("search_step", 2.0), ("cycle_step", 0.2), ("max_step", 0.5)))
    lines = convergence.with_setting(DECK, setting).splitlines()
    assert lines[3:8] == ["set num_threads=1", "option reltol=0.0003", "let search_step = 2n",
                          "let cycle_step = 0.2n", "tran 0.1n 155n 0 $&search_step"]
    assert lines[1] == ".param max_step=0.5n"
    assert convergence.deck_setting("\n".join(lines), ("search_step", "cycle_step", "max_step")) == {
        "search_step": 2.0, "cycle_step": 0.2, "max_step": 0.5}


def test_setting_replaces_the_decks_own_tolerance():
    deck = DECK.replace("set num_threads=1\n", "set num_threads=1\noption reltol=1e-5\n")
    assert convergence.deck_reltol(deck) == 1e-5
    text = convergence.with_setting(deck, Setting(1e-4, ()))
    assert text.count("option reltol=") == 1 and "option reltol=0.0001\n" in text
    assert convergence.deck_reltol(text) == 1e-4
    assert convergence.deck_reltol(DECK.replace(".param max_step", ".options klu reltol=1e-4\n.param max_step")) == 1e-4
    with pytest.raises(AnofitError, match="0 settings of reltol"):
        convergence.deck_reltol(DECK)
    with pytest.raises(AnofitError, match="2 lines that set reltol"):
        convergence.with_setting(deck.replace("option reltol=1e-5\n", "option reltol=1e-5\noption reltol=1e-4\n"),
                                 Setting(1e-4, ()))


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("set num_threads=1\n", ""), "0 lines 'set num_threads=1'"),
    (DECK.replace("let cycle_step = 0.05n\n", ""), "0 lines that set cycle_step"),
    (DECK.replace("let cycle_step = 0.05n\n", "let cycle_step = 0.05n\nlet cycle_step = 1n\n"), "2 lines that set cycle_step"),
])
def test_setting_needs_its_lines(deck, message):
    setting = Setting(1e-4, (("search_step", 2.0), ("cycle_step", 0.2)))
    with pytest.raises(AnofitError, match=message):
        convergence.with_setting(deck, setting)


def test_deck_setting_needs_one_line_in_ns():
    with pytest.raises(AnofitError, match="0 lines that set ramp_step"):
        convergence.deck_setting(DECK, ("ramp_step",))
    with pytest.raises(AnofitError, match="0 lines that set search_step"):
        convergence.deck_setting(DECK.replace("let search_step = 0.1n", "let search_step = 100p"), ("search_step",))


# the noise record: a Gaussian sample of the given rms every step, linear between, silent at the operating point
def test_noise_record_by_hand():
    points = checks.noise_record(300e-9, 5e-9, 6.1e-6, [2024, 0, 0])
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert len(points) == 1221
    assert np.allclose(np.diff(times), 5e-9)
    assert values[0] == 0
    assert np.std(values[1:]) == pytest.approx(300e-9, rel=0.06)
    assert points == checks.noise_record(300e-9, 5e-9, 6.1e-6, [2024, 0, 0])
    assert points != checks.noise_record(300e-9, 5e-9, 6.1e-6, [2024, 0, 1])


@pytest.mark.parametrize("current, step, stop", [(0, 5e-9, 1e-6), (1e-9, 0, 1e-6), (1e-9, 5e-9, -1)])
def test_noise_record_needs_positive_sizes(current, step, stop):
    with pytest.raises(AnofitError, match="must be positive"):
        checks.noise_record(current, step, stop, 1)


NOISE_DECK = """* title
inoise_p inp_src inp trnoise({in_current} {in_step} 0 0)
inoise_n inn_src inn trnoise({in_current} {in_step} 0 0)
.control
alter @inoise_p[trnoise] = [ $&current $&nt 0 0 ]
alter @inoise_n[trnoise] = [ $&current $&nt 0 0 ]
.endc
.end
"""


def test_records_replace_the_trnoise_sources():
    records = {"p": [(0.0, 0.0), (1e-9, 2e-7)], "n": [(0.0, 0.0), (1e-9, -3e-7)]}
    text = checks.with_records(NOISE_DECK, records)
    assert "trnoise" not in text
    assert "inoise_p inp_src inp pwl(" in text and "inoise_n inn_src inn pwl(" in text
    assert "+ 0.000000000000e+00 0.000000e+00 1.000000000000e-09 -3.000000e-07" in text


def test_records_need_both_sources():
    with pytest.raises(AnofitError, match="no noise sources"):
        checks.with_records(NOISE_DECK.replace("inoise_n inn_src", "rnoise_n inn_src"), {"p": [], "n": []})


# the report's table of the settings taken, as the decks read it
TAKEN = """# Convergence study

## Settings taken

| Case | Netlist | Setting taken | CPU-s, both corners | Reference CPU-s |
|---|---|---|---|---|
| offset | extracted | reltol 0.0001, search_step 2 ns | 19.5 | 250 |
| dynamic | extracted | reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 120 | 600 |

## offset
"""


def test_taken_settings_are_read():
    taken = convergence.read_taken(TAKEN)
    assert taken == {"offset": Setting(1e-4, (("search_step", 2.0),)),
                     "dynamic": Setting(1e-4, (("search_step", 0.5), ("cycle_step", 0.2)))}


@pytest.mark.parametrize("text, message", [
    (TAKEN.replace("## Settings taken", "## Settings"), "no table"),
    (TAKEN.replace("reltol 0.0001, search_step 2 ns", "none accepted"), "accepted no setting for offset"),
    (TAKEN.replace("search_step 2 ns", "search_step two ns"), "is not a setting"),
    (TAKEN.replace("| offset | extracted |", "| offset | layout |"), "is not a row"),
    (TAKEN.split("| offset")[0], "has no rows"),
])
def test_garbled_taken_table_fails(text, message):
    with pytest.raises(AnofitError, match=message):
        convergence.read_taken(text)


# every deck and check runs at the setting that the committed study took
# The cases that ran again on the reduced extraction take that study's settings, the others the first study's
def test_decks_take_the_studied_settings():
    taken = convergence.read_taken(REPORT.read_text(), str(REPORT))
    assert set(taken) == {entry.name for entry in convergence.CASES}
    again = convergence.read_taken(REDUCED_REPORT.read_text(), str(REDUCED_REPORT))
    assert {"offset", "dynamic"} <= set(again)
    assert f"| {REDUCED_NETLIST} |" in REDUCED_REPORT.read_text()
    check_settings({**taken, **again})


def check_settings(taken):
    for name, setting in taken.items():
        steps = dict(setting.steps)
        if name in convergence.DECKS:
            path = convergence.DECKS[name]
            text = (ROOT / path).read_text()
            assert convergence.deck_reltol(text, str(path)) == setting.reltol, name
            assert convergence.deck_setting(text, steps, str(path)) == steps, name
        else:
            reltol, step = (getattr(checks, constant) for constant in convergence.CHECK_SETTINGS[name])
            assert (reltol, step) == (setting.reltol, list(steps.values())[0]), name


# signoff, anofit's header and each deck start every run at reltol 1e-4, which a deck's own line may tighten
def test_every_run_has_a_tolerance():
    assert runner.RELTOL == 1e-4
    for path in list(convergence.DECKS.values()) + [checks.CYCLES_DECK]:
        assert ".options klu reltol=1e-4\n" in (ROOT / path).read_text(), path
    assert 'options = "klu reltol=1e-4"' in (ROOT / "signoff" / "comparator.toml").read_text()
