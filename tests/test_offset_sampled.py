# Offset samples at a corner where signoff draws none, and their use by the offset check at every corner

import math

import pytest

from anofit import AnofitError, checks, cli, pending
from anofit.checks import CornerPoint
from test_corner_checks import LIMITS, log_of, show, write_report, write_values

POINTS = """[[point]]
corner = "ss_hot"
vcm = 0.8
reason = "the slowest preamplifier"
"""
SS = CornerPoint("ss_hot", "0.8")
FF = CornerPoint("ff_cold", "0.8")


def spread_of(mean, sigma, count=30):
    """count samples whose mean and sample sigma are exactly mean and sigma: +-1 alternating, scaled."""
    scale = sigma / math.sqrt(count / (count - 1))
    return [mean + scale * (1 if index % 2 else -1) for index in range(count)]


def write_points(folder, text=POINTS):
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    path = folder / "points.toml"
    path.write_text(text)
    return path, limits


def write_sim(folder, point, samples):
    """A stand-in signoff sim folder: each sample's run.log and values.csv with the statistic signoff writes."""
    for index, value in enumerate(samples, 1):
        log = folder / "spec" / "offset" / f"{point.corner}_vcm_{point.vcm}_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"offset_mv = {value}\n")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in samples) / (len(samples) - 1))
    write_values(folder, [("offset_sigma", f"{point.label}, sigma of 30 samples", sigma),
                          ("offset_3sigma", f"{point.label}, 3sigma of 30 samples", mean - 3 * sigma),
                          ("offset_3sigma", f"{point.label}, 3sigma of 30 samples", mean + 3 * sigma)])
    return folder


# The points file

def test_points_read(tmp_path):
    path, limits = write_points(tmp_path)
    assert checks.sampled_points(path, limits) == [SS]


@pytest.mark.parametrize("text, reason", [
    (POINTS.replace('"ss_hot"', '"nokit"'), "is not a corner"),
    (POINTS.replace("vcm = 0.8", "vcm = 1.6"), "not a common mode of both offset rows"),
    (POINTS.replace("vcm = 0.8", 'vcm = "0.8"'), "is not a number"),
    (POINTS.replace('reason = "the slowest preamplifier"\n', ""), "gives no reason"),
    (POINTS.replace('reason = "the slowest preamplifier"', 'reason = " "'), "gives no reason"),
    (POINTS + POINTS, "repeats ss_hot vcm=0.8"),
    (POINTS.replace("vcm = 0.8", "vcm = 0.8\nseeds = 3"), "unknown key seeds"),
    ("", "no \\[\\[point\\]\\] tables"),
    ("[[point]\ncorner = ", "not valid TOML"),
])
def test_points_garbled_fail(tmp_path, text, reason):
    path, limits = write_points(tmp_path, text)
    with pytest.raises(AnofitError, match=reason):
        checks.sampled_points(path, limits)


@pytest.mark.parametrize("edit, reason", [
    # 1.6 V in the sigma row only
    (lambda text: text.replace('"sigma"\nat = {vcm = [0.8]}', '"sigma"\nat = {vcm = [0.8, 1.6]}'),
     "not a common mode of both offset rows"),
    # no 3-sigma row
    (lambda text: text.replace('name = "offset_3sigma"', 'name = "offset_mean"'), "no \\[\\[spec\\]\\] rows"),
])
def test_points_against_the_rows_fail(tmp_path, edit, reason):
    path, limits = write_points(tmp_path, POINTS.replace("vcm = 0.8", "vcm = 1.6"))
    changed = edit(limits.read_text())
    assert changed != limits.read_text()
    limits.write_text(changed)
    with pytest.raises(AnofitError, match=reason):
        checks.sampled_points(path, limits)


def test_points_missing_file_fails(tmp_path):
    _, limits = write_points(tmp_path)
    with pytest.raises(AnofitError, match="no such file"):
        checks.sampled_points(tmp_path / "nothing.toml", limits)


# The verdict

def test_sampled_hand_calculation():
    # samples -1, 1, 3 and 5 mV: mean 2, sample sigma sqrt((9 + 1 + 1 + 9) / 3) = 2.582 mV, ends -5.746 and +9.746
    judged, figures = checks.judge_offset_sampled({SS: [-1.0, 1.0, 3.0, 5.0]}, 4.0, -12.0, 12.0)
    show(judged)
    assert judged.misses == []
    assert figures[SS] == (4, pytest.approx(2.0), pytest.approx(math.sqrt(20 / 3)))
    assert "mean +2.000 mV, sigma 2.582 mV, mean - 3 sigma -5.746 mV, + 3 sigma +9.746 mV: PASS" in judged.lines[0]
    assert judged.worst == (SS, pytest.approx(2 + 3 * math.sqrt(20 / 3)))


@pytest.mark.parametrize("mean, sigma, passes, reason", [
    (0.0, 4.01, False, "sigma over 4 mV"),
    (0.0, 3.99, True, ""),
    (0.01, 4.0, False, "mean +- 3 sigma outside"),
    (-0.01, 4.0, False, "mean +- 3 sigma outside"),
    (0.0, 4.0, True, ""),
    (3.01, 3.0, False, "mean +- 3 sigma outside"),
    (-3.01, 3.0, False, "mean +- 3 sigma outside"),
    (2.99, 3.0, True, ""),
    (-2.99, 3.0, True, ""),
])
def test_sampled_just_past_each_limit(mean, sigma, passes, reason):
    judged, _ = checks.judge_offset_sampled({SS: spread_of(mean, sigma)}, 4.0, -12.0, 12.0)
    show(judged)
    assert (judged.misses == []) is passes
    assert reason in judged.lines[0] and ("PASS" if passes else "FAIL") in judged.lines[0]


@pytest.mark.parametrize("widths, widest", [((2.0, 3.0), FF), ((3.0, 2.0), SS)])
def test_sampled_widest_point_in_either_order(widths, widest):
    spreads = {SS: spread_of(1.0, widths[0]), FF: spread_of(1.0, widths[1])}
    judged, _ = checks.judge_offset_sampled(spreads, 4.0, -12.0, 12.0)
    show(judged)
    assert judged.worst[0] == widest and judged.worst[1] == pytest.approx(1.0 + 3 * max(widths))
    assert judged.lines[-1].endswith(f"widest {widest.label}, {1.0 + 3 * max(widths):+.3f} mV")


@pytest.mark.parametrize("marker", [100.0, -100.0])
def test_sampled_no_bracket_marker_fails(marker):
    samples = spread_of(0.0, 1.0)
    samples[4] = marker
    judged, figures = checks.judge_offset_sampled({SS: samples}, 4.0, -12.0, 12.0)
    show(judged)
    assert judged.misses == [SS] and figures[SS] == (30, None, None)
    assert f"sample 5 gives the bench's no-bracket marker {marker:+g} mV" in judged.lines[0]


# The samples of a signoff sim folder

def test_sampled_offsets_read_every_sample(tmp_path):
    samples = spread_of(1.5, 2.5)
    folder = write_sim(tmp_path / "sim", SS, samples)
    read = checks.signoff_samples(folder, "ss_hot", 0.8, 30)
    assert [read[index] for index in range(1, 31)] == pytest.approx(samples)
    mean, sigma = checks.agree_with_signoff(samples, checks.signoff_values(folder), SS)
    assert (mean, sigma) == (pytest.approx(1.5), pytest.approx(2.5))


@pytest.mark.parametrize("spoil, reason", [
    (lambda log: log.unlink(), "no such log"),
    (lambda log: log.write_text("offset_mv = abc\n"), "is not a number"),
    (lambda log: log.write_text("Error: singular matrix\noffset_mv = 1.0\n"), "ngspice reported"),
    (lambda log: log.write_text("t_dec_ns = 1.0\n"), "no line 'offset_mv = number'"),
])
def test_sampled_offsets_unreadable_sample_fails(tmp_path, spoil, reason):
    folder = write_sim(tmp_path / "sim", SS, spread_of(0.0, 2.0))
    spoil(folder / "spec" / "offset" / "ss_hot_vcm_0.8_sample_17" / "run.log")
    with pytest.raises(AnofitError, match=reason):
        checks.signoff_samples(folder, "ss_hot", 0.8, 30)


def test_statistic_that_disagrees_with_signoff_fails(tmp_path):
    folder = write_sim(tmp_path / "sim", SS, spread_of(0.0, 2.0))
    samples = spread_of(0.0, 2.0)
    samples[0] += 0.5
    with pytest.raises(AnofitError, match="signoff sim gives mean"):
        checks.agree_with_signoff(samples, checks.signoff_values(folder), SS)


# The figures file that the offset check at every corner reads

def test_sampled_file_round_trip(tmp_path):
    path = checks.write_sampled({SS: (30, 4.58, 4.10)}, tmp_path / "sampled.csv")
    assert checks.read_sampled(path) == {SS: (pytest.approx(4.58), pytest.approx(4.10))}


def test_sampled_file_keeps_a_point_without_trip_point(tmp_path):
    path = checks.write_sampled({SS: (30, None, None), FF: (30, 1.0, 2.0)}, tmp_path / "sampled.csv")
    assert "ss_hot,0.8,30,no_bracket,no_bracket" in path.read_text()
    assert checks.read_sampled(path) == {SS: None, FF: (pytest.approx(1.0), pytest.approx(2.0))}


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("corner,vcm,samples,mean_mv,sigma_mv\nss_hot,0.8,30,no_bracket,4.10\n", "is not a number"),
    ("corner,vcm,mean_mv,sigma_mv\nss_hot,0.8,4.58,4.10\n", "the columns are not"),
    ("corner,vcm,samples,mean_mv,sigma_mv\nss_hot,0.8,30,abc,4.10\n", "is not a number"),
    ("corner,vcm,samples,mean_mv,sigma_mv\nss_hot,0.8,30,4.58,0\n", "is no spread"),
    ("corner,vcm,samples,mean_mv,sigma_mv\nss_hot,0.8,30,4.58,4.1\nss_hot,0.8,30,4.58,4.1\n", "twice"),
])
def test_sampled_file_garbled_fails(tmp_path, text, reason):
    path = tmp_path / "sampled.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AnofitError, match=reason):
        checks.read_sampled(path)


def test_offset_corners_take_the_sampled_figure(tmp_path):
    # tt: mean 0, sigma 2; ss_hot's shift of +1 mV would estimate +7 mV, its own samples give +4.58 +- 3 x 4.10
    report, limits = write_report(tmp_path, offsets={"tt": 1.0, "ss_hot": 2.0})
    _, judged = checks.offset_corners(report, limits, sampled={SS: (4.58, 4.10)})
    show(judged)
    assert judged.misses == [SS]
    line = [line for line in judged.lines if line.startswith("ss_hot vcm=0.8")][0]
    assert "sampled at this corner" in line and "+ 3 sigma +16.880 mV" in line and line.endswith("FAIL")
    assert judged.worst == (SS, pytest.approx(16.88))
    _, estimated = checks.offset_corners(report, limits)
    assert estimated.misses == [] and estimated.worst[1] == pytest.approx(7.0)


def test_offset_corners_fail_a_sampled_point_without_trip_point(tmp_path):
    # the estimate at ss_hot would pass (+7 mV), the sampled check found a sample without a trip point there
    report, limits = write_report(tmp_path, offsets={"tt": 1.0, "ss_hot": 2.0})
    _, judged = checks.offset_corners(report, limits, sampled={SS: None})
    show(judged)
    assert judged.misses == [SS]
    line = [line for line in judged.lines if line.startswith("ss_hot vcm=0.8")][0]
    assert "FAIL" in line and "no-bracket marker" in line


def test_offset_corners_sampled_point_outside_the_rows_fails(tmp_path):
    report, limits = write_report(tmp_path)
    with pytest.raises(AnofitError, match="no point of the offset rows"):
        checks.offset_corners(report, limits, sampled={CornerPoint("ss_hot", "2.4"): (0.0, 1.0)})


# The command against a stand-in pending list

def test_command_follows_the_pending_list(tmp_path, monkeypatch, capsys):
    path, limits = write_points(tmp_path)
    listed, unlisted = tmp_path / "listed", tmp_path / "unlisted"
    listed.write_text("checks:offset_sampled   a reason\n")
    unlisted.write_text("views:lef   not written\n")
    monkeypatch.setattr(checks, "SAMPLED_CSV", tmp_path / "sampled.csv")
    exits = []

    def run(spread, pending_list):
        monkeypatch.setattr(pending, "PENDING", pending_list)
        monkeypatch.setattr(checks, "run_offset_sampled", lambda points, count: {SS: spread_of(*spread)})
        code = cli.main(["check", "offset-sampled", "comparator", "--points", str(path), "--limits", str(limits)])
        output = capsys.readouterr()
        exits.append(f"{spread} with the {pending_list.name} row: exit {code}")
        return code, output.out + output.err

    missed, met = (4.58, 4.10), (1.0, 2.0)
    code, output = run(missed, listed)
    assert code == 0 and "listed miss, checks:offset_sampled" in output
    assert checks.read_sampled(tmp_path / "sampled.csv") == {SS: (pytest.approx(4.58), pytest.approx(4.10))}
    code, output = run(missed, unlisted)
    assert code != 0 and "failed at 1 of 1 points" in output
    code, output = run(met, listed)
    assert code != 0 and "remove the row checks:offset_sampled" in output
    code, output = run(met, unlisted)
    assert code == 0 and output.rstrip().endswith("PASS")
    print(f"offset_sampled: {'; '.join(exits)}")


def test_command_that_stops_leaves_no_figures_file(tmp_path, monkeypatch, capsys):
    path, limits = write_points(tmp_path)
    stale = checks.write_sampled({SS: (30, 1.0, 2.0)}, tmp_path / "sampled.csv")
    monkeypatch.setattr(checks, "SAMPLED_CSV", stale)

    def stops(points, count):
        raise AnofitError("signoff sim exited 1 at ss_hot")

    monkeypatch.setattr(checks, "run_offset_sampled", stops)
    code = cli.main(["check", "offset-sampled", "comparator", "--points", str(path), "--limits", str(limits)])
    output = capsys.readouterr()
    assert code != 0 and "signoff sim exited 1" in output.err
    assert not stale.exists()


def test_offset_corners_command_reads_the_sampled_file(tmp_path, monkeypatch, capsys):
    report, limits = write_report(tmp_path, offsets={"tt": 1.0, "ss_hot": 2.0})
    unlisted = tmp_path / "unlisted"
    unlisted.write_text("views:lef   not written\n")
    monkeypatch.setattr(pending, "PENDING", unlisted)
    sampled = checks.write_sampled({SS: (30, 4.58, 4.10)}, tmp_path / "sampled.csv")
    arguments = ["check", "offset-corners", "comparator", "--report", str(report), "--limits", str(limits)]
    code = cli.main(arguments + ["--sampled", str(sampled)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code != 0 and "sampled at this corner" in output.out
    sampled.unlink()
    code = cli.main(arguments + ["--sampled", str(sampled)])
    output = capsys.readouterr()
    assert code != 0 and "no such file" in output.err
