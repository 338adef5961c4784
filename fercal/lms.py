"""Per-sample LMS training of the inverse-map coefficients."""

import numpy as np

from fercal.invmap import CYCLES, NOMINAL, Coefficients, check_decisions

PASSES = 400
STEP = 1.0
HALVING_PASSES = 40

# Each coefficient's step is scaled so that the five gradient powers are about equal on realistic
# data. Without this, alpha2, alpha3 and gamma take several hundred passes more to settle.
WEIGHTS = (1 / 8, 1 / 4, 1.0, 1 / 32, 1 / 128)

# The error is clipped at 16 LSB so that one wrong decision in the training set cannot throw the
# cubic term far enough for the recursion to diverge.
ERROR_LIMIT = 1 / 32

POWER_FLOOR = 1e-12

# The correction logic's LMS engine takes 1/power from the power's leading one and a table of
# 16 reciprocals of the mantissa, each at the geometric middle of its interval (within 3.1%),
# and floors the power at 2^-7. RECIPROCALS is its table in Q2.14.
RECIPROCALS = (15895, 14986, 14175, 13448, 12791, 12196, 11654, 11158,
               10702, 10282, 9894, 9534, 9199, 8888, 8596, 8323)
TABLE_POWER_FLOOR = 2.0**-7


def rebuild_with_gradient(decisions, values):
    """Rebuilt x_1 of one conversion and its gradient over (alpha1, alpha2, alpha3, beta, gamma)."""
    a1, a2, a3, beta, gamma = values
    x = 0.0
    g1 = g2 = g3 = gb = gg = 0.0
    for k in range(CYCLES - 1, -1, -1):
        step = decisions[k] - 1
        slope = a1 + 2.0 * a2 * x + 3.0 * a3 * x * x

        # chain through x_(k+1), then the direct terms
        g1 = slope * g1 + x
        g2 = slope * g2 + x * x
        g3 = slope * g3 + x * x * x
        gb = slope * gb + step
        gg = slope * gg - 1.0

        x = a1 * x + a2 * x * x + a3 * x * x * x + step * beta - gamma
    return x, (g1, g2, g3, gb, gg)


def step_size(pass_index, step=STEP, halving=HALVING_PASSES):
    return step / 2 ** (pass_index // halving)


def exact_reciprocal(power):
    return 1.0 / power


def table_reciprocal(power):
    """1/power as the correction logic forms it: exponent from the leading one, table for the rest."""
    if not np.isfinite(power) or power <= 0.0:
        raise ValueError(f"power must be positive and finite, got {power!r}")
    power = max(power, TABLE_POWER_FLOOR)
    mantissa, exponent = np.frexp(power)
    fraction = int((2.0 * mantissa - 1.0) * 16.0)
    return RECIPROCALS[fraction] / 2.0**14 / 2.0 ** (exponent - 1)


def train(decisions, reference_x, start=NOMINAL, passes=PASSES, step=STEP,
          halving=HALVING_PASSES, weights=WEIGHTS, reciprocal=exact_reciprocal):
    """Normalised LMS over the conversions in their given order, the step halved on a schedule.

    reciprocal gives 1/power; table_reciprocal follows the correction logic.
    """
    decisions = check_decisions(decisions)
    reference_x = np.asarray(reference_x, dtype=float)
    if decisions.shape[0] == 0:
        raise ValueError("no training conversions")
    if reference_x.shape != (decisions.shape[0],):
        raise ValueError("need exactly one reference per conversion")
    if not np.all(np.isfinite(reference_x)):
        raise ValueError("reference contains NaN or infinity")
    if passes < 1 or halving < 1 or not 0.0 < step <= 1.0:
        raise ValueError("need passes >= 1, halving >= 1 and 0 < step <= 1")
    if len(weights) != 5 or min(weights) <= 0.0:
        raise ValueError("need five positive weights")

    rows = decisions.tolist()
    references = reference_x.tolist()
    values = list(start.as_array())
    for pass_index in range(passes):
        mu = step_size(pass_index, step, halving)
        for row, reference in zip(rows, references):
            x, gradient = rebuild_with_gradient(row, values)
            power = sum(w * g * g for w, g in zip(weights, gradient)) + POWER_FLOOR
            error = min(max(reference - x, -ERROR_LIMIT), ERROR_LIMIT)
            gain = mu * error * reciprocal(power)
            values = [v + gain * w * g for v, w, g in zip(values, weights, gradient)]

    if not all(np.isfinite(values)):
        raise ValueError("LMS diverged")
    return Coefficients.from_array(values)
