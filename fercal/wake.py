"""Wake time from power-down release to a settled raw code."""

import numpy as np

from fercal.invmap import CODE_BITS

MIN_CONVERSIONS = 3


def wake_time_us(end_ns, codes, release_ns, tolerance_lsb=2):
    """Time in us from release to the end of the first conversion of the final settled run.

    The settled value is the last conversion's code, and a code within tolerance_lsb of it counts
    as settled.
    """
    end_ns = np.asarray(end_ns, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if end_ns.ndim != 1 or codes.shape != end_ns.shape:
        raise ValueError("end times and codes must be 1-D and of equal length")
    if end_ns.size < MIN_CONVERSIONS:
        raise ValueError(f"need {MIN_CONVERSIONS} conversions at least, got {end_ns.size}")
    if not (np.all(np.isfinite(end_ns)) and np.all(np.isfinite(codes))
            and np.isfinite(release_ns) and np.isfinite(tolerance_lsb)):
        raise ValueError("NaN or infinity in the wake record")
    if np.any(end_ns < release_ns):
        raise ValueError("a conversion ends before the release")

    # last conversion outside the tolerance
    outside = np.flatnonzero(np.abs(codes - codes[-1]) > tolerance_lsb)
    first = outside[-1] + 1 if outside.size else 0
    if first >= codes.size - 1:
        raise ValueError("no conversion before the last one settles")
    return float(end_ns[first] - release_ns) / 1000.0


def first_error_lsb(x):
    """Error of the first conversion against the last, in LSB of the nominal-weight code."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("need two finite conversions at least")
    return float((x[0] - x[-1]) * 2 ** (CODE_BITS - 1))


def bias_error_mv(times_ns, values_v, instant_ns):
    """Largest distance of any bias line at instant_ns from its value at the end of the record."""
    times_ns = np.asarray(times_ns, dtype=float)
    values_v = np.asarray(values_v, dtype=float)
    if values_v.ndim != 2 or values_v.shape[0] != times_ns.size or times_ns.size < 2:
        raise ValueError("bias record must be one row per time point")
    if not (np.all(np.isfinite(times_ns)) and np.all(np.isfinite(values_v))):
        raise ValueError("NaN or infinity in the bias record")
    if np.any(np.diff(times_ns) <= 0):
        raise ValueError("bias record times must increase")
    if not times_ns[0] <= instant_ns <= times_ns[-1]:
        raise ValueError(f"sampling instant {instant_ns} ns lies outside the bias record")
    at_instant = np.array([np.interp(instant_ns, times_ns, column) for column in values_v.T])
    return float(np.max(np.abs(at_instant - values_v[-1])) * 1000)
