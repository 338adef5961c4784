"""Figures of the wake bench from the run folder in $SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from fercal.decisions import read_decisions
from fercal.invmap import CYCLES, NOMINAL, nominal_code, reconstruct
from fercal.stimulus import CLOCK_NS
from fercal.wake import bias_error_mv, first_error_lsb, wake_time_us

RELEASE_LINE = re.compile(r"release_ns\s*=\s*(\S+)")


def read_release_ns(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    match = RELEASE_LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if match is None:
        raise ValueError(f"{path}: expected the single line 'release_ns = <number>'")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"{path}: release time {match.group(1)!r} is not a number") from None


def read_bias(path):
    """Bias record of wrdata: time and value pairs, one pair per bias line."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the bias record ({error})") from None
    if table.shape[1] < 2 or table.shape[1] % 2:
        raise ValueError(f"{path}: expected time and value pairs")
    return table[:, 0] * 1e9, table[:, 1::2]


def wake_figures(folder):
    """Wake time, the first conversion's error and the bias error at its sampling instant."""
    folder = Path(folder)
    record = read_decisions(folder / "decisions.txt")
    release_ns = read_release_ns(folder / "wake.txt")
    x = reconstruct(record.decisions, NOMINAL)
    wake = wake_time_us(record.end_ns, nominal_code(x), release_ns)

    # d12 is registered at the end of clock 11, and the input was taken at the fall of clock 0
    instant_ns = record.end_ns[0] - (CYCLES - 0.5) * CLOCK_NS
    times_ns, bias_v = read_bias(folder / "bias.txt")
    return wake, first_error_lsb(x), bias_error_mv(times_ns, bias_v, instant_ns)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        wake, error_lsb, bias_mv = wake_figures(folder)
    except (OSError, ValueError) as error:
        print(f"post_wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_us = {wake:.4f}")
    print(f"first_error_lsb = {error_lsb:.3f}")
    print(f"bias_error_mv = {bias_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
