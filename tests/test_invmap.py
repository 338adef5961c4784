import numpy as np
import pytest

from fercal.invmap import (LSB, NOMINAL, Coefficients, calibrated_code, nominal_code,
                            reconstruct)
from stage_model import convert


def row(**changes):
    """Decisions all 1 except the cycles given as d1=2, d5=0 and so on."""
    decisions = [1] * 12
    for name, value in changes.items():
        decisions[int(name[1:]) - 1] = value
    return decisions


def test_nominal_weights_halve_per_cycle():
    decisions = np.array([row(), row(d1=2), row(d2=2), row(d1=2, d2=2), row(d1=0, d3=2),
                          row(d12=2)])
    expected = [0.0, 0.5, 0.25, 0.75, -0.5 + 0.125, 0.5**12]
    assert reconstruct(decisions, NOMINAL) == pytest.approx(expected, abs=1e-15)


def test_each_coefficient_enters_with_its_sign():
    decisions = np.array([row(d2=2)])

    # x_2 = 0.5, so x_1 = a1*0.5 + a2*0.25 + a3*0.125
    assert reconstruct(decisions, Coefficients(0.5, 0.1, 0.0, 0.5, 0.0))[0] == pytest.approx(0.275)
    assert reconstruct(decisions, Coefficients(0.5, 0.0, 0.1, 0.5, 0.0))[0] == pytest.approx(0.2625)
    assert reconstruct(decisions, Coefficients(0.6, 0.0, 0.0, 0.5, 0.0))[0] == pytest.approx(0.3)
    assert reconstruct(decisions, Coefficients(0.5, 0.0, 0.0, 0.4, 0.0))[0] == pytest.approx(0.2)

    # gamma is subtracted once per cycle, each weighted down by alpha1
    gamma = reconstruct(np.array([row()]), Coefficients(0.5, 0.0, 0.0, 0.5, 0.01))[0]
    assert gamma == pytest.approx(-0.01 * (1 - 0.5**12) / 0.5)


def test_ideal_stage_rebuilds_within_a_tenth_lsb():
    x = np.linspace(-0.99, 0.99, 2001)
    rebuilt = reconstruct(convert(x, gain=2.0), NOMINAL)
    assert np.max(np.abs(rebuilt - x)) < 0.1 * LSB

    centres = -0.9375 + 0.125 * np.arange(16)
    codes = nominal_code(reconstruct(convert(centres, gain=2.0), NOMINAL))
    assert codes.tolist() == list(range(32, 1024, 64))


def test_nominal_code():
    x = [-1.5, -1.0, -1.0 + 0.5 / 512, 0.0, 0.499 / 512, 0.5 / 512, 1.0 - 1.0 / 512, 1.0, 1.2]
    assert nominal_code(x).tolist() == [0, 0, 1, 512, 512, 513, 1023, 1023, 1023]


def test_calibrated_code_clips_beyond_full_scale():
    # Twelve decisions 2 rebuild to nearly the map's fixed point, (beta - gamma) / (1 - alpha1)
    # for a linear map: 1.0127 with coefficients close to the edges bench's at slow_cold, where
    # the code would be 1030 without the clip, and 0.9798 with beta at 0.49.
    over = np.array([[2] * 12, [0] * 12, row(d1=2, d2=2)])
    wide = Coefficients(0.5066, 0.0, 0.0, 0.4996, -0.0002)
    assert reconstruct(over, wide) == pytest.approx([1.0127, -1.0119, 0.7531], abs=1e-4)
    assert calibrated_code(over, wide).tolist() == [1023, 0, 898]

    narrow = Coefficients(0.5, 0.0, 0.0, 0.49, 0.0)
    assert calibrated_code(over, narrow).tolist() == [1014, 10, 888]


@pytest.mark.parametrize("decisions", [
    np.ones((2, 11), dtype=int),
    np.ones(12, dtype=int),
    np.full((1, 12), 3),
    np.full((1, 12), -1),
    np.full((1, 12), 1.5),
    np.full((1, 12), np.nan),
])
def test_bad_decisions_raise(decisions):
    with pytest.raises(ValueError):
        reconstruct(decisions, NOMINAL)


def test_bad_values_raise():
    with pytest.raises(ValueError):
        nominal_code([0.0, np.nan])
    with pytest.raises(ValueError):
        Coefficients.from_array([0.5, 0.0, 0.0, 0.5])
