# Slow-ramp check tests

import pytest

from anofit import AnofitError, checks, pending
from anofit.checks import Ramp

GOOD_UP = Ramp(trip_mv=-4.05, flip_span_mv=0.1, flips=1, first_decision=0)
GOOD_DOWN = Ramp(trip_mv=-4.10, flip_span_mv=0.1, flips=1, first_decision=1)


def test_agreeing_methods_pass():
    assert checks.judge_ramp(0.92, -4.02, GOOD_UP, GOOD_DOWN) == []


@pytest.mark.parametrize("planted, passes", [(0.92 - 5.19, True), (0.92 - 5.21, False), (0.92 - 4.81, True), (0.92 - 4.79, False)])
def test_plant_shift_limit(planted, passes):
    up = Ramp(planted, 0.1, 1, 0)
    down = Ramp(planted, 0.1, 1, 1)
    problems = checks.judge_ramp(0.92, planted, up, down)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("offset, passes", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_ramp_against_search_limit(offset, passes):
    up = Ramp(-4.0 + offset, 0.1, 1, 0)
    down = Ramp(-4.0 + offset, 0.1, 1, 1)
    problems = checks.judge_ramp(1.0, -4.0, up, down)
    assert (problems == []) == passes, problems


def test_swapped_sense_fails():
    # a swapped output sense moves the offset by +5 mV and starts each ramp with the other decision
    up = Ramp(6.0, 0.1, 1, 1)
    down = Ramp(6.0, 0.1, 1, 0)
    problems = checks.judge_ramp(1.0, 6.0, up, down)
    assert any("moved the binary-search offset by +5.000 mV" in problem for problem in problems)
    assert any("rising ramp started with the wrong decision" in problem for problem in problems)


def test_ramp_without_flip_fails():
    problems = checks.judge_ramp(0.92, -4.08, Ramp(-4.6, 0.0, 0, 0), GOOD_DOWN)
    assert any("never changed" in problem for problem in problems)


@pytest.mark.parametrize("span, passes", [(0.19, True), (0.21, False)])
def test_flip_span_limit(span, passes):
    problems = checks.judge_ramp(0.92, -4.08, Ramp(-4.08, span, 3, 0), GOOD_DOWN)
    assert (problems == []) == passes, problems


def test_plant_needs_an_input_source():
    with pytest.raises(AnofitError, match="no source line"):
        checks.plant("* deck\nvinn inn 0 dc 1.6\n.end\n", 5.0)


def test_plant_puts_source_in_series():
    text = checks.plant("* deck\nvinp inp 0 dc {vcm}\n.end\n", 5.0)
    assert "vinp inp_source 0 dc {vcm}" in text
    assert "vplant inp inp_drive dc 5.0m" in text


# rows of the pending list
def test_pending_row_found(tmp_path):
    path = tmp_path / "pending"
    path.write_text("checks:offset_ramp   the ramps disagree\nviews:lef   not written\n")
    assert pending.reason("checks:offset_ramp", path) == "the ramps disagree"
    assert pending.reason("checks:noise_erf", path) is None


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("checks:offset_ramp\n")
    with pytest.raises(AnofitError, match="has no reason"):
        pending.reason("checks:offset_ramp", path)


def test_pending_list_missing_fails(tmp_path):
    with pytest.raises(AnofitError, match="no such file"):
        pending.reason("checks:offset_ramp", tmp_path / "pending")


# The static noise check: the transient's output noise within 10 % of .noise's over the same band, both ways

@pytest.mark.parametrize("static, band, agrees", [
    (1.099, 1.0, True), (1.101, 1.0, False), (0.901, 1.0, True), (0.899, 1.0, False),
    (1.0, 1.1125, False), (1.0, 0.909, False), (1.0, 1.11, True), (1.0, 0.91, True),
])
def test_noise_static_just_past_ten_percent(static, band, agrees):
    assert checks.judge_noise_static(static, band)[0] is agrees


@pytest.mark.parametrize("static, band", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), ("1.0", 1.0), (1.0, None)])
def test_noise_static_garbled_figures_fail(static, band):
    with pytest.raises(AnofitError):
        checks.judge_noise_static(static, band)


def test_noise_static_deck_keeps_the_static_case():
    bench = checks.NOISE_BENCH.read_text()
    deck = checks.noise_static_deck(bench)
    # the bench's sizing is kept as it is, and its search and cycles are not
    assert deck.startswith(bench[:bench.index(checks.NOISE_MARKER)])
    assert "let amplitude = e / sqrt(2) / sqrt(2 * nt)" in deck
    assert "while j < 5" not in deck and "while step < 13" not in deck
    assert deck.rstrip().endswith(".end")


def test_noise_static_deck_without_its_marker_fails():
    bench = checks.NOISE_BENCH.read_text().replace(checks.NOISE_MARKER, "* transients")
    with pytest.raises(AnofitError, match="no line"):
        checks.noise_static_deck(bench)
