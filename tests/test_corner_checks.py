# Recovery and offset checks at every corner

import pytest

from anofit import AnofitError, checks, cli, pending
from anofit.checks import CornerPoint

CORNERS = ("tt", "ss_hot", "ff_cold")
LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 4
samples = 30
statistic = "sigma"
at = {vcm = [0.8]}

[[spec]]
name = "offset_3sigma"
figure = "offset.offset_mv"
min = -12
max = 12
samples = 30
statistic = "3sigma"
at = {vcm = [0.8]}

[[spec]]
name = "decision_time"
figure = "dynamic.t_dec_ns"
max = 15
at = {vcm = [0.8, 2.0]}

[[spec]]
name = "kickback"
figure = "dynamic.kickback_mv"
max = 10
stretch = true
at = {vcm = [0.8, 1.6]}
"""


def write_report(folder, offsets=None, recovery=None, spread=(0.0, 2.0), limits=LIMITS):
    """A stand-in signoff folder: the limits file, values.csv at tt and 0.8 V, and a run.log for each dynamic
    point with offset_mv (default 0) and failed_recovery (default 0)."""
    offsets, recovery = offsets or {}, recovery or {}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "limits.toml"
    path.write_text(limits)
    report = folder / "report"

    # write each dynamic run's log, with a line of the kind around the figures
    for point in checks.spec_points(path, checks.is_dynamic_row):
        log = report / "spec" / "dynamic" / point.folder / "run.log"
        log.parent.mkdir(parents=True)
        lines = ["edge                =  2.501913e-07", f"offset_mv = {offsets.get(point.corner, 0.0)}",
                 f"failed_recovery = {recovery.get(point.corner, 0)}", "t_dec_ns = 3.2"]
        log.write_text("\n".join(lines) + "\n")

    # write tt's sampled spread, its 3 sigma pair in the order signoff writes it
    mean, sigma = spread
    write_values(report, [("offset_sigma", "tt vcm=0.8, sigma of 30 samples", sigma),
                          ("offset_3sigma", "tt vcm=0.8, 3sigma of 30 samples", mean - 3 * sigma),
                          ("offset_3sigma", "tt vcm=0.8, 3sigma of 30 samples", mean + 3 * sigma)])
    print(f"corner_report: wrote {report.relative_to(folder)} and limits.toml in {folder.name}")
    return report, path


def write_values(report, rows):
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},mV,layout' for row, where, value in rows]
    (report / "spec").mkdir(parents=True, exist_ok=True)
    (report / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def log_of(report, corner, vcm):
    return report / "spec" / "dynamic" / f"{corner}_vcm_{vcm}" / "run.log"


def show(judged):
    for line in judged.lines:
        print(f"corner checks: {line}")
    return judged


# The points of each check

def test_points_are_every_corner_at_the_union_of_the_rows_common_modes(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    dynamic = checks.spec_points(path, checks.is_dynamic_row)
    print(f"corner checks: dynamic points {[point.label for point in dynamic]}")
    assert [point.label for point in dynamic[:3]] == ["tt vcm=0.8", "tt vcm=1.6", "tt vcm=2.0"]
    assert len(dynamic) == 9 and dynamic[2].folder == "tt_vcm_2.0"
    offset = checks.spec_points(path, checks.is_offset_row)
    assert offset == [CornerPoint(corner, "0.8") for corner in CORNERS]


def test_limits_without_dynamic_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('"dynamic.', '"static.'))
    with pytest.raises(AnofitError, match="no \\[\\[spec\\]\\] rows"):
        checks.spec_points(path, checks.is_dynamic_row)


@pytest.mark.parametrize("at", ["at = {vcm = []}", "at = {temp = [27]}", 'at = {vcm = ["low"]}'])
def test_dynamic_row_without_common_modes_fails(tmp_path, at):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace("at = {vcm = [0.8, 1.6]}", at))
    with pytest.raises(AnofitError, match="row kickback lists no vcm points"):
        checks.spec_points(path, checks.is_dynamic_row)


# The recovery check

def test_recovery_all_met_passes(tmp_path):
    report, limits = write_report(tmp_path)
    points, judged = checks.recovery(report, limits)
    show(judged)
    assert len(points) == 9 and judged.misses == [] and judged.unread == []
    assert judged.lines[-1].startswith("9 points, 0 with wrong recovery cycles, 0 not judged")


def test_recovery_one_wrong_cycle_fails(tmp_path):
    report, limits = write_report(tmp_path)
    log = log_of(report, "ff_cold", "1.6")
    log.write_text(log.read_text().replace("failed_recovery = 0", "failed_recovery = 1"))
    _, judged = checks.recovery(report, limits)
    show(judged)
    assert judged.misses == [CornerPoint("ff_cold", "1.6")] and judged.unread == []
    assert "ff_cold vcm=1.6: 1 of 4 recovery cycles wrong: FAIL" in judged.lines


@pytest.mark.parametrize("counts, worst", [({"ss_hot": 1, "ff_cold": 2}, "ff_cold"),
                                           ({"ss_hot": 2, "ff_cold": 1}, "ss_hot")])
def test_recovery_worst_point_follows_the_larger_count(tmp_path, counts, worst):
    report, limits = write_report(tmp_path, recovery=counts)
    _, judged = checks.recovery(report, limits)
    show(judged)
    assert len(judged.misses) == 6 and judged.worst == (CornerPoint(worst, "0.8"), 2)
    assert judged.lines[-1].endswith(f"worst {worst} vcm=0.8, 2 of 4 cycles wrong")


@pytest.mark.parametrize("spoil, reason", [
    (lambda log: log.parent.rename(log.parent.with_name("moved")), "no such run folder"),
    (lambda log: log.unlink(), "no such file"),
    (lambda log: log.write_text("offset_mv = 0.5\n"), "no line 'failed_recovery = number'"),
    (lambda log: log.write_text("failed_recovery = abc\n"), "is not a number"),
    (lambda log: log.write_text("failed_recovery = 0\nfailed_recovery = 1\n"), "more than once"),
    (lambda log: log.write_text("failed_recovery = 0.5\n"), "not a count"),
    (lambda log: log.write_text("failed_recovery = 5\n"), "not a count"),
    (lambda log: log.write_text("failed_recovery = 0\nError: measure t_p failed\n"), "ngspice reported"),
])
def test_recovery_unreadable_point_fails(tmp_path, spoil, reason):
    report, limits = write_report(tmp_path)
    spoil(log_of(report, "ss_hot", "2.0"))
    _, judged = checks.recovery(report, limits)
    show(judged)
    assert judged.unread == [CornerPoint("ss_hot", "2.0")] and judged.misses == []
    assert reason in [line for line in judged.lines if line.startswith("ss_hot vcm=2.0")][0]


def test_recovery_without_a_report_fails(tmp_path):
    _, limits = write_report(tmp_path)
    with pytest.raises(AnofitError, match="no such folder"):
        checks.recovery(tmp_path / "nowhere", limits)


# The offset at every corner

def test_offset_spread_takes_the_midpoint_in_either_order():
    for pair in ([-6.91, 8.39], [8.39, -6.91]):
        values = {("offset_sigma", "tt vcm=0.8"): [2.55], ("offset_3sigma", "tt vcm=0.8"): pair}
        mean, sigma = checks.offset_spread(values, "tt vcm=0.8")
        assert mean == pytest.approx(0.74, abs=1e-9) and sigma == 2.55


@pytest.mark.parametrize("values, reason", [
    ({("offset_sigma", "tt vcm=0.8"): [2.55], ("offset_3sigma", "tt vcm=0.8"): [-6.91, 8.42]}, "not 6 offset_sigma"),
    ({("offset_sigma", "tt vcm=0.8"): [2.55], ("offset_3sigma", "tt vcm=0.8"): [-6.91]}, "where two are needed"),
    ({("offset_3sigma", "tt vcm=0.8"): [-6.91, 8.39]}, "0 values of offset_sigma"),
    ({("offset_sigma", "tt vcm=0.8"): [2.55, 2.55], ("offset_3sigma", "tt vcm=0.8"): [-6.91, 8.39]}, "2 values"),
    ({("offset_sigma", "tt vcm=0.8"): [0.0], ("offset_3sigma", "tt vcm=0.8"): [0.74, 0.74]}, "not a positive"),
])
def test_offset_spread_of_garbled_rows_fails(values, reason):
    with pytest.raises(AnofitError, match=reason):
        checks.offset_spread(values, "tt vcm=0.8")


def test_offset_hand_calculation():
    # mean +0.74 and sigma 2.55 at tt, the corner's trip point 3.64 mV against tt's 1.15 mV
    point, base = CornerPoint("ss_hot", "0.8"), CornerPoint("tt", "0.8")
    figures = {point: {"offset_mv": 3.64}, base: {"offset_mv": 1.15}}
    judged = show(checks.judge_offset_corners([base, point], {"0.8": (0.74, 2.55)}, figures, {}, -12.0, 12.0))
    assert judged.misses == [] and judged.unread == []
    assert "shift +2.490 mV" in judged.lines[2] and "+ 3 sigma +10.880 mV" in judged.lines[2]
    assert judged.worst == (point, pytest.approx(10.88, abs=1e-6))


def test_offset_all_met_passes(tmp_path):
    report, limits = write_report(tmp_path, offsets={"tt": 1.15, "ss_hot": 3.64, "ff_cold": 0.5})
    points, judged = checks.offset_corners(report, limits)
    show(judged)
    assert len(points) == 3 and judged.misses == [] and judged.unread == []
    assert judged.lines[-1] == "3 points, 0 failing, 0 not judged; worst ss_hot vcm=0.8, +8.490 mV"


@pytest.mark.parametrize("shift, passes", [(6.01, False), (-6.01, False), (5.99, True), (-5.99, True)])
def test_offset_sum_just_past_its_limit_fails(tmp_path, shift, passes):
    # mean 0 and sigma 2, so a shift of 6.01 mV puts one end at 12.01 mV
    report, limits = write_report(tmp_path, offsets={"tt": 1.0, "ss_hot": 1.0 + shift})
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert (judged.misses == []) is passes and judged.unread == []
    assert judged.lines[-1].endswith(f"worst ss_hot vcm=0.8, {shift + 6 * (1 if shift > 0 else -1):+.3f} mV")


@pytest.mark.parametrize("offsets, worst", [
    ({"ss_hot": 3.0, "ff_cold": 5.0}, "ff_cold vcm=0.8, +11.000"),
    ({"ss_hot": 5.0, "ff_cold": 3.0}, "ss_hot vcm=0.8, +11.000"),
    ({"ss_hot": -3.0, "ff_cold": -5.0}, "ff_cold vcm=0.8, -11.000"),
    ({"ss_hot": -5.0, "ff_cold": -3.0}, "ss_hot vcm=0.8, -11.000"),
])
def test_offset_worst_point_follows_the_larger_shift(tmp_path, offsets, worst):
    report, limits = write_report(tmp_path, offsets=offsets)
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert judged.misses == [] and judged.lines[-1].endswith(f"worst {worst} mV")


@pytest.mark.parametrize("offsets, failing", [({"ss_hot": 100}, ["ss_hot"]), ({"ff_cold": -100}, ["ff_cold"]),
                                              ({"tt": 100}, list(CORNERS))])
def test_offset_no_bracket_marker_fails(tmp_path, offsets, failing):
    report, limits = write_report(tmp_path, offsets=offsets)
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert [point.corner for point in judged.misses] == failing and judged.unread == []
    for corner in failing:
        line = [line for line in judged.lines if line.startswith(f"{corner} vcm=0.8: FAIL")][0]
        assert "is the bench's no-bracket marker: the trip point was not found" in line


def test_offset_limits_come_from_the_limits_file(tmp_path):
    report, limits = write_report(tmp_path, offsets={"ss_hot": 3.0}, limits=LIMITS.replace("min = -12\nmax = 12",
                                                                                            "min = -8\nmax = 8"))
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert judged.misses == [CornerPoint("ss_hot", "0.8")]


@pytest.mark.parametrize("spoil, reason", [
    (lambda log: log.parent.rename(log.parent.with_name("moved")), "no such run folder"),
    (lambda log: log.write_text("failed_recovery = 0\n"), "no line 'offset_mv = number'"),
    (lambda log: log.write_text("offset_mv = abc\n"), "is not a number"),
    (lambda log: log.write_text("offset_mv = 1.2\noffset_mv = 1.3\n"), "more than once"),
])
def test_offset_unreadable_point_fails(tmp_path, spoil, reason):
    report, limits = write_report(tmp_path)
    spoil(log_of(report, "ff_cold", "0.8"))
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert judged.unread == [CornerPoint("ff_cold", "0.8")]
    assert reason in judged.lines[-2]


def test_offset_unreadable_tt_run_fails_every_corner(tmp_path):
    report, limits = write_report(tmp_path)
    log_of(report, "tt", "0.8").unlink()
    _, judged = checks.offset_corners(report, limits)
    show(judged)
    assert [point.corner for point in judged.unread] == list(CORNERS)
    assert "no offset_mv read at tt vcm=0.8 to take the shift from" in judged.lines[-2]


@pytest.mark.parametrize("rows, reason", [
    (None, "no such file"),
    ([("offset_sigma", "tt vcm=0.8, sigma of 30 samples", 2.0)], "0 values of offset_3sigma"),
    ([("offset_sigma", "tt vcm=0.8, sigma of 30 samples", 2.0), ("offset_3sigma", "tt vcm=0.8, 3sigma", -6.0),
      ("offset_3sigma", "tt vcm=0.8, 3sigma", 6.1)], "not 6 offset_sigma"),
    ([("offset_sigma", "tt vcm=0.8, sigma of 30 samples", "abc")], "is 'abc'"),
])
def test_offset_garbled_or_missing_values_fail(tmp_path, rows, reason):
    report, limits = write_report(tmp_path)
    if rows is None:
        (report / "spec" / "values.csv").unlink()
    else:
        write_values(report, rows)
    with pytest.raises(AnofitError, match=reason):
        checks.offset_corners(report, limits)


def test_offset_without_the_reference_corner_fails(tmp_path):
    report, limits = write_report(tmp_path, limits=LIMITS.replace('name = "tt"', 'name = "nokit"'))
    with pytest.raises(AnofitError, match="no corner tt"):
        checks.offset_corners(report, limits)


# The commands against a stand-in pending list

@pytest.mark.parametrize("check, key", [("recovery", "checks:recovery"), ("offset-corners", "checks:offset_corners")])
def test_command_follows_the_pending_list(tmp_path, monkeypatch, capsys, check, key):
    listed, unlisted = tmp_path / "listed", tmp_path / "unlisted"
    listed.write_text(f"{key}   a reason\n")
    unlisted.write_text("views:lef   not written\n")
    met, limits = write_report(tmp_path / "met")
    missed, _ = write_report(tmp_path / "missed", offsets={"ss_hot": 100}, recovery={"ss_hot": 1})

    exits = []

    def run(report, pending_list):
        monkeypatch.setattr(pending, "PENDING", pending_list)
        code = cli.main(["check", check, "comparator", "--report", str(report), "--limits", str(limits)])
        output = capsys.readouterr()
        exits.append(f"{report.parent.name} with the {pending_list.name} row: exit {code}")
        return code, output.out + output.err

    # a listed miss goes on, an unlisted miss stops, a listed pass stops until the row leaves
    code, output = run(missed, listed)
    assert code == 0 and f"listed miss, {key}" in output
    code, output = run(missed, unlisted)
    assert code != 0 and "failed at" in output
    code, output = run(met, listed)
    assert code != 0 and f"remove the row {key}" in output
    code, output = run(met, unlisted)
    assert code == 0 and output.rstrip().endswith("PASS")
    print(f"corner checks: {check}: {'; '.join(exits)}")


def test_command_that_cannot_judge_stops_even_when_listed(tmp_path, monkeypatch, capsys):
    listed = tmp_path / "listed"
    listed.write_text("checks:recovery   a reason\n")
    monkeypatch.setattr(pending, "PENDING", listed)
    report, limits = write_report(tmp_path)
    log_of(report, "tt", "1.6").write_text("offset_mv = 0.5\n")
    code = cli.main(["check", "recovery", "comparator", "--report", str(report), "--limits", str(limits)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code != 0 and "cannot run: 1 of 9 points not judged" in output.err
