"""Figures of the edges bench from the run folder in $SIGNOFF_DIR."""

import sys
from pathlib import Path

import numpy as np

from fercal import stimulus
from fercal.decisions import read_decisions
from fercal.invmap import CODE_BITS, calibrated_code, nominal_code, reconstruct
from fercal.lms import train
from fercal.post_convert import check_timing, run_folder, write_coefficients

TRAINING = np.arange(stimulus.edge_training().size)
HALF_CODES = 2 ** (CODE_BITS - 1)
TOP_CODE = 2**CODE_BITS - 1
WAVES = ("outp", "outn", "cmpp", "cmpn")


def read_waves(path):
    """wrdata columns time, value for each of WAVES, time in seconds, as ngspice writes them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    except ValueError as error:
        raise ValueError(f"{path}: not a numeric table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(WAVES):
        raise ValueError(f"{path}: expected {2 * len(WAVES)} columns and 2 rows at least, "
                         f"got {table.shape}")
    times = table[:, 0]
    if any(not np.array_equal(times, table[:, column]) for column in range(2, table.shape[1], 2)):
        raise ValueError(f"{path}: the time columns differ")
    if not np.all(np.isfinite(table)) or np.any(np.diff(times) <= 0.0):
        raise ValueError(f"{path}: time does not increase or a value is not finite")
    waves = {name: table[:, 2 * k + 1] for k, name in enumerate(WAVES)}
    return times * 1e9, waves


def residues_mv(times_ns, waves, conversions):
    """Differential residue before the falling edges of clocks 1 to 11, one row per conversion."""
    instants = np.array([stimulus.residue_instants_ns(n) for n in range(conversions)])
    if instants.min() < times_ns[0] or instants.max() > times_ns[-1]:
        raise ValueError("the residue record does not cover every conversion")
    difference = waves["outp"] - waves["outn"]
    return np.interp(instants, times_ns, difference) * 1e3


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


def figures(folder):
    folder = Path(folder)

    # decisions against the stimulus
    decisions_path = folder / "decisions.txt"
    record = read_decisions(decisions_path)
    values = stimulus.edge_values()
    if len(record) != values.size:
        raise ValueError(f"{decisions_path}: {len(record)} conversions, expected {values.size}")
    check_timing(record, decisions_path)
    decisions = record.decisions

    # residues, for the table only
    times_ns, waves = read_waves(folder / "residues.txt")
    residues = residues_mv(times_ns, waves, values.size)

    # own training on the even staircase levels
    coefficients = train(decisions[TRAINING], values[TRAINING])
    rebuilt = reconstruct(decisions, coefficients)
    codes = calibrated_code(decisions, coefficients)

    in_range = np.abs(values) <= 1.0
    errors = code_error_lsb(rebuilt[in_range], values[in_range])
    shortfall = clip_shortfall(codes[~in_range], values[~in_range])

    write_coefficients(folder / "coefficients.txt", [("even_levels", coefficients)])
    lines = ["# conversion  x  ideal_code  code  error_lsb  d1 .. d12  |  residue_mv cycles 1 .. 11"]
    ideal = nominal_code(values)
    for n, x in enumerate(values):
        error = float(code_error_lsb(rebuilt[n], x))
        lines.append(f"{n} {x:+.6f} {ideal[n]} {codes[n]} {error:+.3f}  "
                     + " ".join(str(d) for d in decisions[n]) + "  |  "
                     + " ".join(f"{r:+.1f}" for r in residues[n]))
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")

    return {"in_range_error_lsb": float(np.max(np.abs(errors))),
            "clip_shortfall_lsb": float(np.max(shortfall))}


def main():
    # Every figure is computed before any is printed, so bad input prints none.
    try:
        results = figures(run_folder())
    except (OSError, ValueError) as error:
        print(f"post_edges: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
