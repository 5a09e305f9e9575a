# Runner tests

from pathlib import Path

import pytest

from anofit import AnofitError, kit, montecarlo, runner

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "comparator.limits.toml"
TT = runner.Corner("tt", "tt", 3.3, 27.0)


# figures in a log
def test_figures_are_read():
    figures = runner.parse_figures((CASES / "figures_ok.txt").read_text(), ("offset_mv", "t_dec_ns"))
    assert figures == {"offset_mv": -0.386047, "t_dec_ns": 2.19}


@pytest.mark.parametrize(
    "case, message",
    [
        ("figures_garbled.txt", "is not a number"),
        ("figures_nan.txt", "is not a number"),
        ("figures_twice.txt", "more than once"),
        ("figures_error.txt", "ngspice reported"),
    ],
)
def test_bad_figure_fails(case, message):
    with pytest.raises(AnofitError, match=message):
        runner.parse_figures((CASES / case).read_text(), ("offset_mv",))


def test_missing_figure_fails():
    with pytest.raises(AnofitError, match="no line 'energy_pj = number'"):
        runner.parse_figures((CASES / "figures_ok.txt").read_text(), ("offset_mv", "energy_pj"))


# anofit's header
def test_header_replaces_model_lines():
    deck = (Path(__file__).resolve().parents[1] / "designs/comparator/benches/offset.sp").read_text()
    text = runner.prepare(deck, "netlist.spice", TT, {"vcm": 0.8}, 11, mismatch=True)
    lines = text.splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert [line for line in lines if line.startswith(".lib")] == [f".lib {kit.library()} tt"]
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith("netlist.spice")
    assert ".options seed=11 reltol=0.0001" in lines
    assert ".temp 27.0" in lines
    assert lines[-2] == ".param vdd=3.3 vcm=0.8 MC_MM_SWITCH=1"
    assert lines[-1] == ".end"


def test_header_without_mismatch():
    deck = (CASES / "smoke.sp").read_text()
    text = runner.prepare(deck, "netlist.spice", TT, {"vcm": 1.6}, 1)
    assert "MC_MM_SWITCH" not in text


@pytest.mark.parametrize("case, message", [("deck_without_title.sp", "title line"), ("deck_without_end.sp", "no .end")])
def test_bad_deck_fails(case, message):
    with pytest.raises(AnofitError, match=message):
        runner.prepare((CASES / case).read_text(), "netlist.spice", TT, {}, 1)


# a run that ngspice cannot finish
def test_failed_run_fails(tmp_path):
    deck = "* Broken deck\nxmissing a b nosuchcell\n.control\nrun\n.endc\n.end\n"
    run = runner.Run("broken", deck, tmp_path / "broken", ("offset_mv",))
    with pytest.raises(AnofitError, match="1 of 1 runs failed"):
        runner.run_all([run], "broken")


# corners and points from the specification
def test_corners_from_specification():
    corners = runner.load_corners(LIMITS)
    assert list(corners) == ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"]
    assert corners["ss_hot"] == runner.Corner("ss_hot", "ss", 3.3, 125.0)


def test_offset_points_from_specification():
    assert runner.row_points("offset_sigma", LIMITS) == [0.8, 1.6, 2.4]


@pytest.mark.parametrize(
    "case, message",
    [
        ("limits_garbled.toml", "not valid TOML"),
        ("limits_corner_without_temp.toml", "has no temp"),
        ("no_such_limits.toml", "no such file"),
    ],
)
def test_bad_corners_fail(case, message):
    with pytest.raises(AnofitError, match=message):
        runner.load_corners(CASES / case)


def test_missing_row_fails():
    with pytest.raises(AnofitError, match="no row offset_sigma"):
        runner.row_points("offset_sigma", CASES / "limits_no_offset_rows.toml")


# Monte Carlo statistics
def test_spread_against_hand_calculation():
    # mean 2.5, squares of deviations 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3 = 1.6667, sigma 1.29099
    mean, sigma = montecarlo.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.290994, rel=1e-6)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_refuses_bad_samples(values):
    with pytest.raises(AnofitError):
        montecarlo.spread(values)


@pytest.mark.parametrize("rows", [{0.8: (0.0, 2.4), 1.6: (0.0, 1.7)}, {0.8: (0.0, 1.7), 1.6: (0.0, 2.4)}])
def test_worst_common_mode_in_both_orders(rows):
    expected = 0.8 if rows[0.8][1] > rows[1.6][1] else 1.6
    assert montecarlo.worst(rows) == expected


def test_offset_limits_from_specification():
    assert montecarlo.limits(LIMITS) == (4, -12, 12)


def test_offset_limits_missing_fail():
    with pytest.raises(AnofitError, match="offset rows lack"):
        montecarlo.limits(CASES / "limits_no_offset_rows.toml")


def test_montecarlo_needs_two_samples(tmp_path):
    with pytest.raises(AnofitError, match="at least 2"):
        montecarlo.run(tmp_path / "netlist.spice", "tt", 1, 1, tmp_path / "report.md", "test")


def test_montecarlo_needs_a_netlist(tmp_path):
    with pytest.raises(AnofitError, match="no such netlist"):
        montecarlo.run(tmp_path / "missing.spice", "tt", 30, 1, tmp_path / "report.md", "test")


def test_unknown_corner_fails():
    with pytest.raises(AnofitError, match="no corner nocorner"):
        runner.corner("nocorner", LIMITS)


# runs at a time
def test_workers_default_to_the_cores_given(monkeypatch):
    monkeypatch.delenv("ANOFIT_WORKERS", raising=False)
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 3})
    assert runner.default_workers() == 2


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("ANOFIT_WORKERS", "1")
    assert runner.default_workers() == 1


@pytest.mark.parametrize("value", ["0", "two", "-1", "", "1.5"])
def test_bad_workers_fail(monkeypatch, value):
    monkeypatch.setenv("ANOFIT_WORKERS", value)
    with pytest.raises(AnofitError, match="ANOFIT_WORKERS"):
        runner.default_workers()
