"""Spectrum and SNDR of a coherently sampled sine record."""

import math

import numpy as np

MIN_SAMPLES = 64


def coherent_bin(count, fraction):
    """Largest odd bin below count * fraction that shares no factor with count."""
    if count < MIN_SAMPLES or not 0.0 < fraction < 0.5:
        raise ValueError("need at least 64 samples and a fraction of the rate below one half")
    for candidate in range(int(count * fraction), 0, -1):
        if candidate % 2 and math.gcd(candidate, count) == 1:
            return candidate
    raise ValueError("no coherent bin below that fraction")


def power_spectrum(samples):
    """One-sided power per bin of a record, DC removed, full-scale sine of amplitude A at A^2/2."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_SAMPLES:
        raise ValueError(f"need a 1-D record of at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record contains NaN or infinity")
    count = samples.size
    power = np.abs(np.fft.rfft(samples - samples.mean()))**2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def sndr_db(samples, signal_bin=None):
    """Signal over everything else but DC, rectangular window, in dB.

    The signal is the largest bin. With signal_bin given, the record must have its largest
    bin there, which catches a record that is not coherent or not the expected tone.
    """
    power = power_spectrum(samples)
    largest = int(np.argmax(power))
    if power[largest] <= 0.0:
        raise ValueError("record is constant")
    if signal_bin is not None and largest != signal_bin:
        raise ValueError(f"largest bin is {largest}, expected the signal in bin {signal_bin}")
    rest = power.sum() - power[largest]
    if rest <= 0.0:
        raise ValueError("record holds no noise or distortion at all")
    return 10 * math.log10(power[largest] / rest)
