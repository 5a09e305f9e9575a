# Noise figures

import math

from . import AnofitError

# Printed in place of a figure that cannot be fitted, so the noise row fails
NOT_FITTED_MV = 9.99
ITERATIONS = 100
STEP = 1e-5


def trnoise_amplitude(density, step):
    """rms amplitude of one input's trnoise source for a differential white density (V/sqrt(Hz)) split over
    two independent inputs, with a new value every step (s): (e / sqrt(2)) / sqrt(2 NT)."""
    if not density > 0 or not step > 0:
        raise AnofitError(f"density {density!r} and step {step!r} must be positive")
    return density / math.sqrt(2) / math.sqrt(2 * step)


def root_sum_square(*shares):
    for share in shares:
        if not isinstance(share, (int, float)) or share < 0 or not math.isfinite(share):
            raise AnofitError(f"{share!r} is not a noise share")
    return math.sqrt(sum(share**2 for share in shares))


def _check_counts(levels, ones, totals):
    if not (len(levels) == len(ones) == len(totals)) or not levels:
        raise AnofitError("levels, ones and totals differ in length or are empty")
    for level, one, total in zip(levels, ones, totals):
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise AnofitError(f"level {level!r} is not a number")
        for count in (one, total):
            if isinstance(count, bool) or not isinstance(count, int):
                raise AnofitError(f"count {count!r} is not a whole number")
        if total < 1 or not 0 <= one <= total:
            raise AnofitError(f"{one} ones of {total} cycles at {level} is not a count")


def _phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def _log_likelihood(levels, ones, totals, centre, log_sigma):
    sigma = math.exp(log_sigma)
    total = 0.0
    for level, one, count in zip(levels, ones, totals):
        z = (level - centre) / sigma
        p = min(max(_phi(z), 1e-300), 1 - 1e-16)
        total += one * math.log(p) + (count - one) * math.log(1 - p)
    return total


def probit_fit(levels, ones, totals):
    """Maximum-likelihood probit of the probability of a one against the input: (centre, sigma, sigma's
    standard error), or None when fewer than two levels have mixed counts or Newton's method does not settle."""
    _check_counts(levels, ones, totals)
    mixed = [level for level, one, total in zip(levels, ones, totals) if 0 < one < total]
    if len(mixed) < 2:
        return None

    # Start from the mixed levels' spread and refine by Newton's method on (centre, log sigma)
    spread = max(levels) - min(levels)
    point = [sum(mixed) / len(mixed), math.log(max(max(mixed) - min(mixed), spread / 10) / 2)]

    def value(x):
        return _log_likelihood(levels, ones, totals, x[0], x[1])

    def derivatives(x):
        scale = [max(spread, 1e-12) * STEP, STEP]
        gradient = []
        hessian = [[0.0, 0.0], [0.0, 0.0]]
        for i in range(2):
            up, down = list(x), list(x)
            up[i] += scale[i]
            down[i] -= scale[i]
            gradient.append((value(up) - value(down)) / (2 * scale[i]))
            for j in range(2):
                corners = []
                for si, sj in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                    shifted = list(x)
                    shifted[i] += si * scale[i]
                    shifted[j] += sj * scale[j]
                    corners.append(value(shifted) * si * sj)
                hessian[i][j] = sum(corners) / (4 * scale[i] * scale[j])
        return gradient, hessian

    for _ in range(ITERATIONS):
        gradient, hessian = derivatives(point)
        determinant = hessian[0][0] * hessian[1][1] - hessian[0][1] * hessian[1][0]
        if not determinant > 0 or not hessian[0][0] < 0:
            return None
        step = [-(hessian[1][1] * gradient[0] - hessian[0][1] * gradient[1]) / determinant,
                -(hessian[0][0] * gradient[1] - hessian[1][0] * gradient[0]) / determinant]

        # Halve the step until the likelihood does not fall
        start = value(point)
        for _ in range(30):
            trial = [point[0] + step[0], point[1] + step[1]]
            if value(trial) >= start - 1e-12:
                break
            step = [s / 2 for s in step]
        else:
            return None
        point = trial
        if abs(step[0]) < 1e-9 * max(spread, 1e-12) and abs(step[1]) < 1e-9:
            break
    else:
        return None

    gradient, hessian = derivatives(point)
    determinant = hessian[0][0] * hessian[1][1] - hessian[0][1] * hessian[1][0]
    if not determinant > 0:
        return None
    sigma = math.exp(point[1])
    variance_log_sigma = -hessian[0][0] / determinant
    return point[0], sigma, sigma * math.sqrt(variance_log_sigma)
