# Noise fit, trnoise amplitude and the root sum of squares

import math
from pathlib import Path

import numpy as np
import pytest

from anofit import AnofitError, noise


def _draw(sigma, centre, levels, cycles, seed):
    generator = np.random.default_rng(seed)
    probabilities = [0.5 * math.erfc(-(level - centre) / sigma / math.sqrt(2)) for level in levels]
    return [int(generator.binomial(cycles, p)) for p in probabilities]


def test_known_sigma_recovered():
    levels = [-0.8, -0.4, 0.0, 0.4, 0.8]
    ones = _draw(0.4, 0.05, levels, 4000, seed=1)
    print(f"noise: ones {ones} of 4000")
    centre, sigma, error = noise.probit_fit(levels, ones, [4000] * 5)
    print(f"noise: centre {centre:.4f}, sigma {sigma:.4f} +- {error:.4f}")
    assert sigma == pytest.approx(0.4, rel=0.05)
    assert centre == pytest.approx(0.05, abs=0.02)
    assert 0 < error < 0.02


def test_bench_sized_draw_within_three_errors():
    levels = [-0.8, -0.4, 0.0, 0.4, 0.8]
    ones = _draw(0.4, 0.0, levels, 60, seed=7)
    centre, sigma, error = noise.probit_fit(levels, ones, [60] * 5)
    print(f"noise: ones {ones} of 60, sigma {sigma:.4f} +- {error:.4f}")
    assert abs(sigma - 0.4) < 3 * error


def test_sigma_scales_with_the_levels():
    # The same counts on levels twice as far apart give twice the sigma, so no unit is dropped
    levels = [-0.8, -0.4, 0.0, 0.4, 0.8]
    ones = [3, 10, 31, 50, 58]
    narrow = noise.probit_fit(levels, ones, [60] * 5)
    wide = noise.probit_fit([2 * level for level in levels], ones, [60] * 5)
    assert wide[1] == pytest.approx(2 * narrow[1], rel=1e-5)
    # Ones rising against the input give a positive sigma, and the fit of the mirrored counts the same sigma
    mirrored = noise.probit_fit(levels, [60 - one for one in reversed(ones)], [60] * 5)
    assert mirrored[1] == pytest.approx(narrow[1], rel=1e-5)
    assert mirrored[0] == pytest.approx(-narrow[0], abs=1e-6)


@pytest.mark.parametrize("ones", [[0, 0, 0, 60, 60], [60] * 5, [0] * 5, [0, 0, 30, 60, 60]])
def test_too_few_mixed_levels_is_no_fit(ones):
    assert noise.probit_fit([-2, -1, 0, 1, 2], ones, [60] * 5) is None


@pytest.mark.parametrize("levels, ones, totals", [
    ([-1, 0, 1], [1, 2], [60, 60, 60]),
    ([-1, 0, 1], [1, 61, 3], [60, 60, 60]),
    ([-1, 0, 1], [1, -1, 3], [60, 60, 60]),
    ([-1, 0, 1], [1, 2.5, 3], [60, 60, 60]),
    ([-1, float("nan"), 1], [1, 2, 3], [60, 60, 60]),
    ([-1, 0, 1], [1, 2, 3], [60, 0, 60]),
    ([], [], []),
])
def test_garbled_counts_fail(levels, ones, totals):
    with pytest.raises(AnofitError):
        noise.probit_fit(levels, ones, totals)


def test_trnoise_amplitude_by_hand():
    # 10 nV/sqrt(Hz) across the inputs, 1 ns step: (10 nV / sqrt(2)) / sqrt(2 ns) = 158.1 uV on each input.
    # Without the sqrt(2) split it would read 223.6 uV, and with NT in place of 2 NT 223.6 uV as well.
    amplitude = noise.trnoise_amplitude(10e-9, 1e-9)
    assert amplitude == pytest.approx(158.11e-6, rel=1e-4)
    with pytest.raises(AnofitError):
        noise.trnoise_amplitude(0, 1e-9)
    with pytest.raises(AnofitError):
        noise.trnoise_amplitude(10e-9, -1e-9)


def test_root_sum_square_both_orders():
    assert noise.root_sum_square(0.3, 0.4) == pytest.approx(0.5)
    assert noise.root_sum_square(0.4, 0.3) == pytest.approx(0.5)
    assert noise.root_sum_square(0.59, 0.11) == pytest.approx(math.hypot(0.59, 0.11))
    for bad in (-0.1, float("nan"), "0.3", None):
        with pytest.raises(AnofitError):
            noise.root_sum_square(0.3, bad)


def test_ones_falling_with_the_input_is_no_fit():
    # A swapped input or output sense makes the ones fall as the input rises, which must not give a sigma
    assert noise.probit_fit([-0.8, -0.4, 0.0, 0.4, 0.8], [58, 50, 31, 10, 3], [60] * 5) is None


# The bench's post script

CASES = Path(__file__).resolve().parent / "cases"


def _counts(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / noise.COUNTS).write_text(text)
    (folder / noise.DEVICES).write_text((CASES / "noise_devices.raw").read_text())
    return folder


def test_counts_read():
    static, levels = noise.read_counts(CASES / "noise_counts.txt")
    assert static["noise_gain"] == pytest.approx(6.77336)
    assert static["noise_vgate"] == pytest.approx(1.66318)
    assert levels[0] == (pytest.approx(-0.336994), 2, 58, 0)
    assert levels[4] == (pytest.approx(0.31258), 57, 2, 1)


@pytest.mark.parametrize("change", [
    ("noise_gain = 6.77336\n", ""),                              # a static figure missing
    ("noise_vgate = 1.66318", "noise_vgate = 1.6x"),             # garbled number
    ("noise_pred_mv = 0.162393", "noise_pred_mv = nan"),         # not finite
    ("level = 0.31258 57 2 1\n", ""),                            # four levels
    ("level = 0.31258 57 2 1", "level = 0.31258 57 2 2"),        # 61 cycles
    ("level = 0.31258 57 2 1", "level = 0.31258 57 2.5 0.5"),    # a count that is not whole
    ("level = 0.31258 57 2 1", "level = 0.31258 57 2"),          # a count missing
    ("noise_gain = 6.77336", "noise_gain = -6.77336"),           # no gain
    ("noise_trip_mv = -0.012207", "trip = -0.012207"),           # a line the deck does not write
])
def test_garbled_counts_file_fails(tmp_path, change):
    text = (CASES / "noise_counts.txt").read_text()
    assert change[0] in text
    path = tmp_path / "counts.txt"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(AnofitError):
        noise.read_counts(path)


def test_missing_counts_file_fails(tmp_path):
    with pytest.raises(AnofitError, match="no such file"):
        noise.read_counts(tmp_path / "noise_counts.txt")


def test_noise_devices_by_hand():
    # total 1 mV; the pair's 1/f part 0.2 mV, so 4 % of the power; the switch reads nan and is named once
    total, flicker_pct, excluded = noise.read_noise_devices(CASES / "noise_devices.raw")
    assert total == pytest.approx(1e-3)
    assert flicker_pct == pytest.approx(4.0)
    assert excluded == ["m.xa.mswitch"]


@pytest.mark.parametrize("change", [
    ("\t0.000000e+00", "\tx"),
    ("No. Variables: 7\n", ""),
    ("Values:\n", ""),
    (" 0\t1.000000e-03\n", " 0\t-1.000000e-03\n"),
    ("\tnan\n\tnan\n", "\tnan\n"),
])
def test_garbled_noise_devices_fail(tmp_path, change):
    text = (CASES / "noise_devices.raw").read_text()
    if change[0] not in text:
        # the first change garbles a value line
        text = text.replace("\t2.000000e-04\n\t1.000000e-03", "\t2.000000e-04\n\tx")
    else:
        text = text.replace(change[0], change[1])
    path = tmp_path / "noise_devices.raw"
    path.write_text(text)
    if change[0] == "No. Variables: 7\n":
        # the count line is not read: the variables and values still agree
        noise.read_noise_devices(path)
        return
    with pytest.raises(AnofitError):
        noise.read_noise_devices(path)


class _Table:
    """A stand-in table with the same point everywhere: g_m/I_D 2 1/V, 1 fF/um of gate, 1 V threshold."""

    lengths = (0.5, 20.0)

    def at_vgs(self, length, vds, vgs):
        return {"gm_id": 2.0, "id_w": 1e-5, "cgg_w": 1e-15, "vth": -1.0 if self is PMOS_TABLE else 1.0}


NMOS_TABLE, PMOS_TABLE = _Table(), _Table()


def _groups():
    from anofit import sizes
    return sizes.load(Path(__file__).resolve().parents[1] / "designs" / "comparator" / "sizes.toml")


def test_latch_share_by_hand():
    # 1 fF/um of gate and half of it a side of overlap, thresholds 1 V (sizes.toml). xp: the overlaps of the latch
    # input's drain (5 um), the cross-coupled NMOS's source (2 um) and the reset switch's drain (0.5 um),
    # C_X = 3.75 fF. lp: the gates of the other side's cross-coupled pair (2 + 2 um) and of the output inverter
    # (0.5 + 1 um), 5.5 fF, and the overlaps of three drains (2 + 2 + 0.5 um), 2.25 fF, C_L = 7.75 fF. The
    # integration's charge is 3.75 fF x 1 V + 11.5 fF x 1 V = 15.25 fC. At 27 C 4 k T gamma = 1.65761e-20, over
    # g_m/I_D Q = 2 x 15.25e-15 gives 5.43479e-7 V^2, 0.73721 mV at the latch, 0.14744 mV behind a gain of 5.
    # C_L alone by one threshold (the former form with the overlaps) would read 0.2118.
    groups = _groups()
    assert groups["latch_n"].w == 2 and groups["latch_p"].w == 2 and groups["latch_in"].w == 5
    share, form = noise.latch_share(groups, NMOS_TABLE, PMOS_TABLE, 3.3, 27.0, 1.66, 5.0)
    assert share == pytest.approx(0.147442, rel=1e-4)
    assert "A_v = 5" in form and "C_X = 3.75e-15 F" in form and "C_L = 7.75e-15 F" in form
    with pytest.raises(AnofitError):
        noise.latch_share(groups, NMOS_TABLE, PMOS_TABLE, 3.3, 27.0, 1.66, 0.0)


def _figures(tmp_path, text):
    return noise.bench_figures(_counts(tmp_path, text), _groups(), NMOS_TABLE, PMOS_TABLE, 3.3, 27.0)


def test_bench_figures_add_the_latch_share(tmp_path):
    text = (CASES / "noise_counts.txt").read_text()
    figures, notes = _figures(tmp_path, text)
    # the latch share behind the case's gain of 6.77336: 0.73721 / 6.77336 mV
    assert figures["noise_latch_mv"] == pytest.approx(0.73721 / 6.77336, rel=1e-4)
    assert figures["noise_mv"] == pytest.approx(math.hypot(figures["noise_fit_mv"], figures["noise_latch_mv"]))
    assert 0.1 < figures["noise_fit_mv"] < 0.3
    assert figures["noise_undecided"] == 1 and figures["noise_excluded"] == 1
    assert any("m.xa.mswitch" in note for note in notes)


@pytest.mark.parametrize("levels", [
    "level = -0.3 0 60 0\nlevel = -0.1 0 60 0\nlevel = 0 30 30 0\nlevel = 0.1 60 0 0\nlevel = 0.3 60 0 0\n",
    "level = -0.3 0 60 0\nlevel = -0.1 0 60 0\nlevel = 0 0 0 60\nlevel = 0.1 60 0 0\nlevel = 0.3 60 0 0\n",
    "level = -0.3 58 2 0\nlevel = -0.1 50 10 0\nlevel = 0 30 30 0\nlevel = 0.1 10 50 0\nlevel = 0.3 2 58 0\n",
])
def test_no_fit_prints_the_failing_figure(tmp_path, levels):
    # one mixed level, one mixed level beside an undecided one, and ones falling with the input
    head = "".join(line + "\n" for line in (CASES / "noise_counts.txt").read_text().splitlines()[:4])
    figures, _ = _figures(tmp_path, head + levels)
    assert figures["noise_mv"] == noise.NOT_FITTED_MV
    assert figures["noise_fit_mv"] == noise.NOT_FITTED_MV


@pytest.mark.parametrize("flicker", [4.99, 5.01, 11.6])
def test_flicker_share_is_printed_and_no_longer_fails(tmp_path, flicker):
    # the sources carry the 1/f part as 1/f noise, so its share is a figure and no verdict
    folder = _counts(tmp_path, (CASES / "noise_counts.txt").read_text())
    part = 1e-3 * math.sqrt(flicker / 100)
    text = (CASES / "noise_devices.raw").read_text().replace("\t2.000000e-04\n\t9.797959e-04", f"\t{part:.9e}\n\t9.797959e-04")
    (folder / noise.DEVICES).write_text(text)
    figures, _ = noise.bench_figures(folder, _groups(), NMOS_TABLE, PMOS_TABLE, 3.3, 27.0)
    assert figures["noise_flicker_pct"] == pytest.approx(flicker, rel=1e-6)
    assert figures["noise_mv"] != noise.NOT_FITTED_MV


def test_figure_just_past_the_limit_is_printed_past_it():
    # The noise row's limit from the specification, and a sum 0.05 uV past it: the printed line must still read
    # past the limit, so the row fails
    from anofit import runner

    limit = next(row["max"] for row in runner.load_toml(runner.LIMITS)["spec"] if row["name"] == "noise")
    assert limit == 0.6
    total = noise.root_sum_square(0.48004, 0.36)
    assert total > limit
    line = noise.figure_lines({"noise_mv": total})[0]
    name, _, value = line.partition(" = ")
    assert name == "noise_mv" and float(value) > limit
    assert noise.figure_lines({"noise_mv": 0.59999})[0] == "noise_mv = 0.59999"
