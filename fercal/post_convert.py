"""Figures of the convert bench from the run folder in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from fercal import stimulus
from fercal.common_mode import cm_spread_mv
from fercal.decisions import read_decisions
from fercal.invmap import CODE_BITS, LSB, calibrated_code, nominal_code, reconstruct
from fercal.lms import train

STAIRCASE = np.arange(stimulus.STAIRCASE_LEVELS)
TRAINING_LEVELS = STAIRCASE[0::2]
HELD_OUT_LEVELS = STAIRCASE[1::2]
SINE = stimulus.STAIRCASE_LEVELS + np.arange(stimulus.SINE_SAMPLES)
EDGES = SINE[-1] + 1 + np.arange(stimulus.edge_inputs().size)
HALF_CODES = 2 ** (CODE_BITS - 1)
TOP_CODE = 2**CODE_BITS - 1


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


def code_error_lsb(rebuilt, values):
    """Rebuilt value in codes against the ideal code of each input."""
    ideal = np.floor((np.asarray(values) + 1.0) * HALF_CODES + 0.5)
    return (np.asarray(rebuilt) + 1.0) * HALF_CODES - ideal


def clip_shortfall(codes, values):
    """Codes between each over-range input's code and its end code (0 or 1023)."""
    values = np.asarray(values, dtype=float)
    codes = np.asarray(codes)
    if np.any(np.abs(values) <= 1.0):
        raise ValueError("clip_shortfall takes over-range inputs only")
    return np.where(values > 0, TOP_CODE - codes, codes)


def residues_mv(times_ns, outp, outn, conversions):
    """Differential residue before the falling edges of clocks 1 to 11, one row per conversion."""
    instants = np.array([stimulus.residue_instants_ns(n) for n in range(conversions)])
    if instants.min() < times_ns[0] or instants.max() > times_ns[-1]:
        raise ValueError("the residue record does not cover every conversion")
    return np.interp(instants, times_ns, outp - outn) * 1e3


def write_edges(path, rows, values, decisions, codes, rebuilt, residues):
    lines = ["# conversion  x  ideal_code  code  error_lsb  d1 .. d12  |  residue_mv cycles 1 .. 11"]
    ideal = nominal_code(values[rows])
    for row, ideal_code in zip(rows, ideal):
        error = float(code_error_lsb(rebuilt[row], values[row]))
        lines.append(f"{row} {values[row]:+.6f} {ideal_code} {codes[row]} {error:+.3f}  "
                     + " ".join(str(d) for d in decisions[row]) + "  |  "
                     + " ".join(f"{r:+.1f}" for r in residues[row]))
    Path(path).write_text("\n".join(lines) + "\n")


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

    # residue common mode, worst conversion of the staircase and sine
    common_mode_path = folder / "common_mode.txt"
    times_ns, outp, outn = read_wrdata(common_mode_path)
    try:
        spread = max(cm_spread_mv(times_ns, outp, outn, stimulus.residue_instants_ns(n))
                     for n in np.concatenate([STAIRCASE, SINE]))
        residues = residues_mv(times_ns, outp, outn, values.size)
    except ValueError as error:
        raise ValueError(f"{common_mode_path}: {error}") from None

    # staircase, trained on even levels
    even = train(decisions[TRAINING_LEVELS], values[TRAINING_LEVELS])
    staircase_error = worst_error_lsb(decisions[HELD_OUT_LEVELS], values[HELD_OUT_LEVELS], even)

    # sine, trained on every level
    every = train(decisions[STAIRCASE], values[STAIRCASE])
    sine_error = worst_error_lsb(decisions[SINE], values[SINE], every)

    # inputs near the ends, near zero and beyond full scale, with the even-level coefficients
    rebuilt = reconstruct(decisions, even)
    codes = calibrated_code(decisions, even)
    over = EDGES[np.abs(values[EDGES]) > 1.0]
    in_range = np.concatenate([TRAINING_LEVELS, EDGES[np.abs(values[EDGES]) <= 1.0]])
    in_range_error = float(np.max(np.abs(code_error_lsb(rebuilt[in_range], values[in_range]))))
    shortfall = float(np.max(clip_shortfall(codes[over], values[over])))

    write_coefficients(folder / "coefficients.txt", [("even_levels", even), ("all_levels", every)])
    write_edges(folder / "edges.txt", np.concatenate([TRAINING_LEVELS, EDGES]), values,
                decisions, codes, rebuilt, residues)
    return {"staircase_error_lsb": staircase_error, "sine_error_lsb": sine_error,
            "cm_spread_mv": spread, "in_range_error_lsb": in_range_error,
            "clip_shortfall_lsb": shortfall}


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
