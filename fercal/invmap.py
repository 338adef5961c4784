"""Inverse residue map of the fercal stage and the raw 10-bit code."""

from dataclasses import astuple, dataclass

import numpy as np

CYCLES = 12
CODE_BITS = 10
LSB = 2.0 / 2**CODE_BITS


@dataclass(frozen=True)
class Coefficients:
    alpha1: float
    alpha2: float
    alpha3: float
    beta: float
    gamma: float

    def as_array(self):
        return np.array(astuple(self), dtype=float)

    @classmethod
    def from_array(cls, values):
        values = np.asarray(values, dtype=float)
        if values.shape != (5,) or not np.all(np.isfinite(values)):
            raise ValueError(f"need five finite coefficients, got {values!r}")
        return cls(*(float(v) for v in values))


NOMINAL = Coefficients(alpha1=0.5, alpha2=0.0, alpha3=0.0, beta=0.5, gamma=0.0)


def check_decisions(decisions):
    decisions = np.asarray(decisions)
    if decisions.ndim != 2 or decisions.shape[1] != CYCLES:
        raise ValueError(f"decisions must be N x {CYCLES}, got shape {decisions.shape}")
    if decisions.dtype.kind not in "iu":
        if decisions.dtype.kind != "f" or not np.all(np.isfinite(decisions)):
            raise ValueError("decisions must be integers 0, 1 or 2")
        if np.any(decisions != np.round(decisions)):
            raise ValueError("decisions must be integers 0, 1 or 2")
    decisions = decisions.astype(int)
    if np.any((decisions < 0) | (decisions > 2)):
        raise ValueError("decisions must be 0, 1 or 2")
    return decisions


def reconstruct(decisions, coefficients=NOMINAL):
    """Rebuild the input x of every conversion (rows of decisions, d1 first)."""
    decisions = check_decisions(decisions)
    a1, a2, a3, beta, gamma = coefficients.as_array()

    # x_13 = 0, then back from d12 to d1
    x = np.zeros(decisions.shape[0])
    for k in range(CYCLES - 1, -1, -1):
        x = a1 * x + a2 * x**2 + a3 * x**3 + (decisions[:, k] - 1) * beta - gamma
    return x


def nominal_code(x):
    """Raw 10-bit code round((x + 1) * 512), halves rounded up, clipped to 0..1023."""
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError("cannot code a non-finite value")
    code = np.floor((x + 1.0) * 2 ** (CODE_BITS - 1) + 0.5)
    return np.clip(code, 0, 2**CODE_BITS - 1).astype(int)


def calibrated_code(decisions, coefficients):
    """Output code of the correction filter: the rebuilt input, rounded and clipped to 0..1023.

    The clip is applied once, after the last step of the recursion. An input at or beyond full
    scale gives twelve decisions 2 (or 0), which a trained map rebuilds slightly beyond 1 (the
    fixed point of x = alpha1*x + alpha2*x^2 + alpha3*x^3 + beta - gamma), so the filter's
    recursion must carry one integer bit above its fraction, and its output must saturate
    there rather than wrap.
    """
    return nominal_code(reconstruct(decisions, coefficients))
