"""Least-squares fit of the cubic inverse residue map from a stage bench."""

import numpy as np

from fercal.invmap import Coefficients

RESIDUE_FULL_SCALE_V = 0.3
LSB_V = 1.2 / 1024
MIN_POINTS_PER_DECISION = 5


def fit_residue(stage_input_v, stage_output_v, decisions, input_full_scale_v):
    """Fit input = a1*y + a2*y^2 + a3*y^3 + (d-1)*b - c, with y the output over 0.3 V.

    The input is taken in units of input_full_scale_v (0.6 V in the first cycle, 0.3 V later),
    one value for every point or one per point, so that a joint fit can pool the first cycle
    with the later ones. Returns the coefficients and the rms residual at the stage input in LSB.
    """
    stage_input_v = np.asarray(stage_input_v, dtype=float)
    stage_output_v = np.asarray(stage_output_v, dtype=float)
    decisions = np.asarray(decisions)

    # input checks
    if not (stage_input_v.ndim == stage_output_v.ndim == decisions.ndim == 1):
        raise ValueError("input, output and decisions must be 1-D")
    if not (stage_input_v.size == stage_output_v.size == decisions.size):
        raise ValueError("input, output and decisions differ in length")
    if not (np.all(np.isfinite(stage_input_v)) and np.all(np.isfinite(stage_output_v))):
        raise ValueError("stage input or output contains NaN or infinity")
    scale = np.asarray(input_full_scale_v, dtype=float)
    if scale.ndim > 1 or (scale.ndim == 1 and scale.size != stage_input_v.size):
        raise ValueError("input full scale must be one value or one per point")
    if not np.all(np.isfinite(scale)) or np.any(scale <= 0.0):
        raise ValueError(f"bad input full scale {input_full_scale_v!r}")
    if decisions.dtype.kind == "f" and not np.all(np.isfinite(decisions)):
        raise ValueError("decisions contain NaN")
    if np.any(decisions != np.round(decisions)) or np.any((decisions < 0) | (decisions > 2)):
        raise ValueError("decisions must be 0, 1 or 2")
    decisions = decisions.astype(int)

    values, counts = np.unique(decisions, return_counts=True)
    if values.size < 2:
        raise ValueError("need points at two decision values at least to separate beta and gamma")
    for value, count in zip(values, counts):
        if count < MIN_POINTS_PER_DECISION:
            raise ValueError(f"only {count} points with decision {value}, "
                             f"need {MIN_POINTS_PER_DECISION}")

    x = stage_input_v / scale
    y = stage_output_v / RESIDUE_FULL_SCALE_V
    columns = np.column_stack([y, y**2, y**3, decisions - 1.0, -np.ones_like(y)])
    solution, _, rank, _ = np.linalg.lstsq(columns, x, rcond=None)
    if rank < columns.shape[1]:
        raise ValueError("residue points do not determine all five coefficients")

    residual_v = (columns @ solution - x) * scale
    rms_lsb = float(np.sqrt(np.mean(residual_v**2)) / LSB_V)
    return Coefficients.from_array(solution), rms_lsb
