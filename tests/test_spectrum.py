import math

import numpy as np
import pytest

from fercal.spectrum import coherent_bin, power_spectrum, sndr_db

COUNT = 4096


def tone(bin_, amplitude, phase=0.3):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_ * n / COUNT + phase)


def test_two_tones_give_their_ratio():
    assert sndr_db(tone(37, 1.0) + tone(100, 0.01)) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("signal, spur", [(37, 1001), (1001, 37)])
def test_larger_tone_is_the_signal_in_either_order(signal, spur):
    record = tone(signal, 0.8) + tone(spur, 0.08)
    assert sndr_db(record) == pytest.approx(20.0, abs=1e-9)
    assert sndr_db(record, signal_bin=signal) == pytest.approx(20.0, abs=1e-9)
    with pytest.raises(ValueError):
        sndr_db(record, signal_bin=spur)


def test_white_noise_against_its_variance():
    noise = np.random.default_rng(3).normal(0.0, 1e-3, COUNT)
    expected = 10 * math.log10(0.5 / 1e-6)
    assert sndr_db(tone(2039, 1.0) + noise) == pytest.approx(expected, abs=0.2)


def test_nyquist_bin_counts_once():
    nyquist = 0.01 * np.cos(np.pi * np.arange(COUNT))
    assert sndr_db(tone(501, 1.0) + nyquist) == pytest.approx(10 * math.log10(0.5 / 1e-4),
                                                              abs=1e-9)


def test_full_scale_sine_power():
    assert power_spectrum(tone(99, 2.0))[99] == pytest.approx(2.0, rel=1e-12)


def test_dc_is_left_out():
    assert sndr_db(tone(37, 1.0) + tone(100, 0.01) + 5.0) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("record", [
    np.array([]),
    np.ones(10),
    np.full(COUNT, np.nan),
    np.ones((64, 64)),
    np.ones(COUNT),
])
def test_bad_records_fail(record):
    with pytest.raises(ValueError):
        sndr_db(record)


def test_coherent_bin():
    assert coherent_bin(4096, 0.4985) == 2041
    assert coherent_bin(4096, 0.1) == 409
    with pytest.raises(ValueError):
        coherent_bin(4096, 0.6)
