import numpy as np
import pytest

from fercal import refresh_bench


def frames(gains=(0.98, 1.9, 1.95), own=(3.0, 3.2, 3.4), gate_v=5e-3, step_v=6e-3):
    """Residues of the reference, input-step and gates-apart frames of a linear stage."""
    reference = np.array([0.01, -0.02, 0.03])
    stepped = reference + step_v * np.cumprod(gains)
    shift = np.zeros(3)
    for cycle in range(3):
        shift[cycle] = (gains[cycle] * shift[cycle - 1] if cycle else 0.0) + own[cycle] * gate_v
    return np.array([reference, stepped, reference + shift])


def test_sensitivity_recovers_each_cycle():
    per_volt, gains = refresh_bench.sensitivity(frames(), 5e-3, 6e-3)
    assert gains == pytest.approx([0.98, 1.9, 1.95])
    assert per_volt == pytest.approx([3.0, 3.2, 3.4])


def test_sensitivity_sign_follows_the_gate_step():
    per_volt, _ = refresh_bench.sensitivity(frames(), -5e-3, 6e-3)
    assert per_volt == pytest.approx([-3.0, -3.2, -3.4])


@pytest.mark.parametrize("residues", [np.zeros((2, 3)), np.zeros((3, 2)),
                                      np.full((3, 3), np.nan)])
def test_bad_frames_fail(residues):
    with pytest.raises(ValueError):
        refresh_bench.sensitivity(residues, 5e-3, 6e-3)


def test_input_referred_sums_over_the_cycles():
    # equal offsets and gain 2 after a first cycle of gain 1: 3 * (2 - 2**-10)
    total = refresh_bench.input_referred([3.0, 3.0, 3.0], [1.0, 2.0, 2.0])
    assert total == pytest.approx(3.0 * (2 - 2**-10))
    # set B and set A alternate: cycle 2 is B, cycle 3 is A
    two = refresh_bench.input_referred([0.0, 1.0, 0.0], [1.0, 2.0, 4.0], cycles=3)
    assert two == pytest.approx(0.5)
    three = refresh_bench.input_referred([0.0, 0.0, 1.0], [1.0, 2.0, 4.0], cycles=3)
    assert three == pytest.approx(1 / 8)


def test_kt_c_difference_of_a_picofarad():
    # sqrt(2 kT / 1 pF) at 27 C is 91.0 uV
    assert refresh_bench.kt_c_difference(27.0, 1e-12) == pytest.approx(91.0e-6, rel=2e-3)
    with pytest.raises(ValueError):
        refresh_bench.kt_c_difference(27.0, 0.0)


def test_node_capacitance_from_the_step():
    # 0.63 V through 5 fF onto 1.255 pF moves a node 2.5 mV, so the pair 5 mV apart
    assert refresh_bench.node_capacitance(5e-3) == pytest.approx(1.255e-12, rel=1e-3)
    with pytest.raises(ValueError):
        refresh_bench.node_capacitance(-5e-3)


def test_sndr_estimate():
    # quantization and 0.20 mV alone leave 59.7 dB for a -1 dBFS sine; 0.5 mV more, 55.5 dB
    assert refresh_bench.sndr_estimate_db(0.0) == pytest.approx(59.67, abs=0.02)
    assert refresh_bench.sndr_estimate_db(0.5e-3) == pytest.approx(55.48, abs=0.02)


def test_missing_value_in_the_log_fails():
    with pytest.raises(ValueError):
        refresh_bench.read_printed("gate_difference = nan\n", "gate_difference")
    with pytest.raises(ValueError):
        refresh_bench.read_printed("other = 1\n", "gate_difference")
    assert refresh_bench.read_printed("gate_difference = 4.9e-03\n", "gate_difference") == 4.9e-3
