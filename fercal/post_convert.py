"""Figures of the convert bench from the run folder in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from fercal import stimulus
from fercal.common_mode import cm_spread_mv
from fercal.decisions import read_decisions
from fercal.invmap import LSB, reconstruct
from fercal.lms import train

STAIRCASE = np.arange(stimulus.STAIRCASE_LEVELS)
TRAINING_LEVELS = STAIRCASE[0::2]
HELD_OUT_LEVELS = STAIRCASE[1::2]
SINE = stimulus.STAIRCASE_LEVELS + np.arange(stimulus.SINE_SAMPLES)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return folder


def check_timing(record, path):
    """Every conversion must end inside the frame of the sample it is matched with."""
    for n, end in enumerate(record.end_ns):
        start = stimulus.sample_ns(n)
        if not start < end < start + stimulus.FRAME_NS:
            raise ValueError(f"{path}: conversion {n} ends at {end:g} ns, outside the frame of "
                             f"its sample, {start:g} to {start + stimulus.FRAME_NS:g} ns")


def worst_error_lsb(decisions, reference_x, coefficients):
    return float(np.max(np.abs(reconstruct(decisions, coefficients) - reference_x)) / LSB)


def read_wrdata(path):
    """Columns time, v(outp), time, v(outn) as ngspice's wrdata writes them, time in seconds."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    except ValueError as error:
        raise ValueError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 4:
        raise ValueError(f"{path}: expected 4 columns and 2 rows at least, got {table.shape}")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two time columns differ")
    return table[:, 0] * 1e9, table[:, 1], table[:, 3]


def write_coefficients(path, sets):
    lines = ["# training  alpha1  alpha2  alpha3  beta  gamma"]
    for name, coefficients in sets:
        lines.append(name + "  " + "  ".join(f"{v:.9f}" for v in coefficients.as_array()))
    Path(path).write_text("\n".join(lines) + "\n")


def figures(folder):
    folder = Path(folder)

    # decisions against the stimulus
    decisions_path = folder / "decisions.txt"
    record = read_decisions(decisions_path)
    values = stimulus.convert_values()
    if len(record) != values.size:
        raise ValueError(f"{decisions_path}: {len(record)} conversions, expected {values.size}")
    check_timing(record, decisions_path)
    decisions = record.decisions

    # residue common mode, worst conversion
    common_mode_path = folder / "common_mode.txt"
    times_ns, outp, outn = read_wrdata(common_mode_path)
    try:
        spread = max(cm_spread_mv(times_ns, outp, outn, stimulus.residue_instants_ns(n))
                     for n in range(values.size))
    except ValueError as error:
        raise ValueError(f"{common_mode_path}: {error}") from None

    # staircase, trained on even levels
    even = train(decisions[TRAINING_LEVELS], values[TRAINING_LEVELS])
    staircase_error = worst_error_lsb(decisions[HELD_OUT_LEVELS], values[HELD_OUT_LEVELS], even)

    # sine, trained on every level
    every = train(decisions[STAIRCASE], values[STAIRCASE])
    sine_error = worst_error_lsb(decisions[SINE], values[SINE], every)

    write_coefficients(folder / "coefficients.txt", [("even_levels", even), ("all_levels", every)])
    return {"staircase_error_lsb": staircase_error, "sine_error_lsb": sine_error,
            "cm_spread_mv": spread}


def main():
    # Every figure is computed before any is printed, so bad input prints none.
    try:
        results = figures(run_folder())
    except (OSError, ValueError) as error:
        print(f"post_convert: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
