import numpy as np
import pytest

from fercal.fit import MIN_POINTS_PER_DECISION, LSB_V, fit_residue
from fercal.invmap import Coefficients

TRUTH = Coefficients(0.529, 0.004, 0.031, 0.4995, 0.012)


def bench(input_full_scale_v, residual_rms_lsb=0.0, per_decision=20):
    """Stage points on the exact inverse map, plus a residual the cubic cannot absorb."""
    decisions = np.repeat([0, 1, 2], per_decision)
    y = np.tile(np.linspace(-0.9, 0.9, per_decision), 3)
    a1, a2, a3, beta, gamma = TRUTH.as_array()
    x = a1 * y + a2 * y**2 + a3 * y**3 + (decisions - 1) * beta - gamma

    columns = np.column_stack([y, y**2, y**3, decisions - 1.0, np.ones_like(y)])
    pattern = np.random.default_rng(5).standard_normal(y.size)
    pattern -= columns @ np.linalg.lstsq(columns, pattern, rcond=None)[0]
    pattern *= residual_rms_lsb * LSB_V / np.sqrt(np.mean(pattern**2))

    return x * input_full_scale_v + pattern, y * 0.3, decisions


@pytest.mark.parametrize("input_full_scale_v", [0.6, 0.3])
def test_exact_map_is_recovered(input_full_scale_v):
    coefficients, rms_lsb = fit_residue(*bench(input_full_scale_v), input_full_scale_v)
    assert coefficients.as_array() == pytest.approx(TRUTH.as_array(), abs=1e-9)
    assert rms_lsb < 1e-6


@pytest.mark.parametrize("input_full_scale_v", [0.6, 0.3])
def test_residual_is_referred_to_the_stage_input(input_full_scale_v):
    coefficients, rms_lsb = fit_residue(*bench(input_full_scale_v, 0.2), input_full_scale_v)
    assert rms_lsb == pytest.approx(0.2, rel=1e-6)
    assert coefficients.as_array() == pytest.approx(TRUTH.as_array(), abs=1e-9)


def test_two_decision_values_with_the_least_points_each_are_enough():
    stage_input, stage_output, decisions = bench(0.3, per_decision=MIN_POINTS_PER_DECISION)
    used = decisions > 0
    coefficients, _ = fit_residue(stage_input[used], stage_output[used], decisions[used], 0.3)
    assert coefficients.beta == pytest.approx(TRUTH.beta, abs=1e-9)


def drop_one_with_decision(value):
    stage_input, stage_output, decisions = bench(0.3, per_decision=MIN_POINTS_PER_DECISION)
    keep = np.ones(decisions.size, dtype=bool)
    keep[np.flatnonzero(decisions == value)[0]] = False
    return stage_input[keep], stage_output[keep], decisions[keep]


@pytest.mark.parametrize("points", [
    drop_one_with_decision(0),
    drop_one_with_decision(2),
    tuple(array[:20] for array in bench(0.3)),
    (bench(0.3)[0], np.where(np.arange(60) == 30, np.nan, bench(0.3)[1]), bench(0.3)[2]),
    (bench(0.3)[0][:-1], bench(0.3)[1], bench(0.3)[2]),
    (bench(0.3)[0], bench(0.3)[1], np.where(np.arange(60) == 0, 3, bench(0.3)[2])),
])
def test_thin_or_garbled_points_raise(points):
    with pytest.raises(ValueError):
        fit_residue(*points, 0.3)


def test_joint_fit_pools_groups_of_different_scale():
    first = bench(0.6)
    later = bench(0.3)
    points = [np.concatenate([a, b]) for a, b in zip(first, later)]
    scale = np.concatenate([np.full(first[0].size, 0.6), np.full(later[0].size, 0.3)])
    coefficients, rms_lsb = fit_residue(*points, scale)
    assert coefficients.as_array() == pytest.approx(TRUTH.as_array(), abs=1e-9)
    assert rms_lsb < 1e-6


def test_joint_fit_of_two_sub_dac_steps_leaves_half_their_difference():
    delta = 0.002
    one = bench(0.3)
    other = bench(0.3)
    shifted = other[0] + delta * (other[2] - 1) * 0.3
    points = [np.concatenate([one[0], shifted]), np.concatenate([one[1], other[1]]),
              np.concatenate([one[2], other[2]])]
    coefficients, rms_lsb = fit_residue(*points, 0.3)
    assert coefficients.beta == pytest.approx(TRUTH.beta + delta / 2, abs=1e-9)
    assert rms_lsb == pytest.approx(delta / 2 * np.sqrt(2 / 3) * 0.3 / LSB_V, rel=1e-6)


@pytest.mark.parametrize("scale", [np.full(59, 0.3), np.full((2, 60), 0.3), np.full(60, -0.3),
                                   np.where(np.arange(60) == 7, np.nan, 0.3)])
def test_bad_per_point_scale_is_refused(scale):
    with pytest.raises(ValueError):
        fit_residue(*bench(0.3), scale)
