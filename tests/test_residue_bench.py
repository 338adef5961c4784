import numpy as np
import pytest

from fercal import stage_run
from fercal.residue_bench import THRESHOLDS_V, cycle_points, forced_decisions, operating_points


def residues(levels):
    """n + k/100 volts in cycle k of frame n."""
    return np.array([[n + k / 100 for k in range(1, 12)] for n in range(len(levels))])


def test_cycles_go_to_their_set():
    levels = np.array([0.5, -0.25])
    decisions = np.tile(np.arange(11) % 3, (2, 1))
    first, set_a, set_b = cycle_points(levels, decisions, residues(levels))

    assert first[0] == pytest.approx([0.3, -0.15])
    assert first[1] == pytest.approx([0.01, 1.01])
    assert first[2] == [0, 0]

    # clock 2 amplifies on B from the clock-1 residue, clock 3 on A
    assert set_b[0][:2] == pytest.approx([0.01, 0.03])
    assert set_b[1][:2] == pytest.approx([0.02, 0.04])
    assert set_a[0][:2] == pytest.approx([0.02, 0.04])
    assert set_a[1][:2] == pytest.approx([0.03, 0.05])
    assert set_b[2][:2] == [1, 0] and set_a[2][:2] == [2, 1]
    assert len(set_a[0]) == len(set_b[0]) == 10


def test_residues_of_the_wrong_shape_fail():
    levels = np.array([0.5, -0.25])
    with pytest.raises(ValueError):
        cycle_points(levels, np.ones((2, 11), int), residues(levels)[:, :10])
    with pytest.raises(ValueError):
        cycle_points(levels, np.ones((2, 11), int), residues(levels)[:1])


def test_thresholds_alternate():
    # x = 0.13 is 78 mV: past the 65 mV threshold of even levels, short of the 85 mV of odd ones
    levels = np.array([0.13, 0.13, -0.13, -0.13])
    decisions = forced_decisions(levels)
    assert THRESHOLDS_V == (0.065, 0.085)
    assert decisions[:, 0].tolist() == [2, 1, 0, 1]
    assert decisions.shape == (4, stage_run.CYCLES)


def test_operating_points_keep_reachable_decisions():
    stage_input = [0.05, 0.03, -0.05, -0.03, 0.10, 0.12, 0.31, 0.2]
    decisions = [2, 2, 0, 0, 1, 1, 2, 2]
    kept_in, kept_out, kept_decisions = operating_points(stage_input, np.arange(8.0), decisions,
                                                         0.3)
    # 0.03 is below the lowest +75 mV threshold, 0.12 above the highest, 0.31 out of range
    assert kept_in.tolist() == [0.05, -0.05, 0.10, 0.2]
    assert kept_out.tolist() == [0.0, 2.0, 4.0, 7.0]
    assert kept_decisions.tolist() == [2, 0, 1, 2]
    # the first cycle's range is the 0.6 V input full scale
    assert operating_points([0.5], [0.0], [2], 0.6)[0].tolist() == [0.5]
