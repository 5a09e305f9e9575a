# Size bounds file

import dataclasses
from pathlib import Path

import pytest

from anofit import AnofitError, bounds, sizes

ROOT = Path(__file__).resolve().parent.parent
BOUNDS = ROOT / "designs/comparator/bounds.toml"


def _text_without(group, line_start):
    lines = BOUNDS.read_text().splitlines()
    out, inside = [], False
    for line in lines:
        if line.startswith("[group."):
            inside = line == f"[group.{group}]"
        if inside and line.startswith(line_start):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def test_committed_bounds_hold_todays_and_the_seeds_sizes():
    print("bounds: sizes.toml and seed.toml lie inside every range")
    limits = bounds.load(BOUNDS)
    bounds.check(sizes.load(ROOT / "designs/comparator/sizes.toml"), limits)
    bounds.check(sizes.load(ROOT / "designs/comparator/seed.toml"), limits, "seed")


def test_every_range_has_a_reason():
    print("bounds: a range without its reason fails")
    with pytest.raises(AnofitError, match="group latch_in: w has no reason"):
        bounds.parse(_text_without("latch_in", "w_reason"))


def test_missing_range_fails():
    print("bounds: a group without its length range fails")
    with pytest.raises(AnofitError, match="group clk_p: no l range"):
        bounds.parse(_text_without("clk_p", "l = "))


@pytest.mark.parametrize("value, message", [("[2.0, 1.0]", "not a range of positive values"),
                                            ("[0.0, 1.0]", "not a range of positive values"),
                                            ("[1.0]", "not a \\[lower, upper\\] pair"),
                                            ('["wide", 1.0]', "is not a number")])
def test_garbled_range_fails(value, message):
    print(f"bounds: w = {value} fails")
    text = BOUNDS.read_text().replace("w = [0.42, 1.0]", f"w = {value}", 1)
    with pytest.raises(AnofitError, match=message):
        bounds.parse(text)


def test_count_must_be_whole():
    print("bounds: a count range of fractions fails")
    text = BOUNDS.read_text().replace("count = [4, 4]", "count = [3.5, 4.0]", 1)
    with pytest.raises(AnofitError, match="a count is a whole number"):
        bounds.parse(text)


def test_missing_group_and_unknown_group_fail():
    print("bounds: a group left out, and a group the topology does not have")
    text = BOUNDS.read_text()
    with pytest.raises(AnofitError, match="group delay_n has no bounds"):
        bounds.parse(text[:text.index("[group.delay_n]")])
    with pytest.raises(AnofitError, match="unknown group nokit_pair"):
        bounds.parse(text + '\n[group.nokit_pair]\nw = [1.0, 2.0]\n')


def test_missing_and_garbled_files_fail(tmp_path):
    print("bounds: no file, and a file that is not TOML")
    with pytest.raises(AnofitError, match="no such file"):
        bounds.load(tmp_path / "bounds.toml")
    with pytest.raises(AnofitError, match="not valid TOML"):
        bounds.load(ROOT / "tests/cases/garbled_bounds.toml")


@pytest.mark.parametrize("key, end, step", [("w", 0, -0.01), ("w", 1, 0.01), ("l", 0, -0.01), ("l", 1, 0.01)])
def test_check_just_past_each_end(key, end, step):
    print(f"bounds: latch_in {key} just past its {'lower' if end == 0 else 'upper'} bound")
    limits = bounds.load(BOUNDS)
    today = sizes.load(ROOT / "designs/comparator/sizes.toml")
    value = round(limits["latch_in"][key][end] + step, 2)
    inside = dict(today)
    inside["latch_in"] = dataclasses.replace(today["latch_in"], **{key: limits["latch_in"][key][end]})
    bounds.check(inside, limits)
    past = dict(today)
    past["latch_in"] = dataclasses.replace(today["latch_in"], **{key: value})
    with pytest.raises(AnofitError, match=f"group latch_in: {key} = {value:g} um is outside"):
        bounds.check(past, limits)
