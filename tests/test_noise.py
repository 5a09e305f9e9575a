# Noise fit, trnoise amplitude and the root sum of squares

import math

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
