"""Parameters of the real-number model from block runs at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from fercal import model_params
from fercal.model_params import DECISIONS, SETS, Parameters, Table

FULL_SCALE_V = 0.6
DAC_STEP_V = 0.3
THRESHOLD_V = 0.075
RESIDUE_CYCLES = 11
BOLTZMANN = 1.380649e-23

TABLE_POINTS = 65
MAX_DEGREE = 7
RESIDUE_LIMIT_V = 0.32
FIT_LIMIT_MV = 0.1
NOISE_SEED = 1

# What the fit knows of the circuit beyond the block runs: each capacitor of a set is
# 1 pF per side at nominal, and the NMOS gates settle through a transmission gate.
NOMINAL_CAP_F = 1.0e-12


def ideal_stage(set_name, decisions, x):
    gain = 1.0 if set_name == "first" else 2.0
    return gain * np.asarray(x, dtype=float) - (np.asarray(decisions) - 1) * DAC_STEP_V


def chain(inputs_x, stage, thresholds=None):
    """Decisions and residues of a chain of comparators on a stage, cycles 1 to 11.

    stage(set_name, decisions, x) gives residues in volts. thresholds, if given, has shape
    (n, 11, 2) with the hi and lo threshold of every conversion and cycle; by default every one
    is at +-75 mV.
    """
    inputs_x = np.asarray(inputs_x, dtype=float)
    count = inputs_x.size
    if thresholds is None:
        thresholds = np.empty((count, RESIDUE_CYCLES, 2))
        thresholds[..., 0] = THRESHOLD_V
        thresholds[..., 1] = -THRESHOLD_V
    decisions = np.zeros((count, RESIDUE_CYCLES), dtype=int)
    residues = np.zeros((count, RESIDUE_CYCLES))
    v = inputs_x * FULL_SCALE_V
    for k in range(RESIDUE_CYCLES):
        d = np.where(v > thresholds[:, k, 0], 2, np.where(v < thresholds[:, k, 1], 0, 1))
        decisions[:, k] = d
        v = stage(cycle_set(k), d, v)
        residues[:, k] = v
    return decisions, residues


def cycle_set(k):
    """Set that amplifies in cycle k + 1: the first cycle, then B in even and A in odd clocks."""
    if k == 0:
        return "first"
    return "b" if k % 2 else "a"


def sweep(count, seed=7):
    """Inputs and forced decisions of the fit runs.

    The comparators of the chain get thresholds drawn anywhere in the redundancy window, so that
    each decision is seen over most of its possible input range.
    """
    rng = np.random.default_rng(seed)
    inputs_x = np.linspace(-0.97, 0.97, count)
    thresholds = np.empty((count, RESIDUE_CYCLES, 2))
    thresholds[..., 0] = rng.uniform(0.0, 0.15, (count, RESIDUE_CYCLES))
    thresholds[..., 1] = rng.uniform(-0.15, 0.0, (count, RESIDUE_CYCLES))
    thresholds[:, 0, 0] = rng.uniform(0.0, 0.3, count)
    thresholds[:, 0, 1] = rng.uniform(-0.3, 0.0, count)
    decisions, _ = chain(inputs_x, ideal_stage, thresholds)
    return inputs_x, decisions


def residue_points(inputs_x, decisions, residues, limit_v=RESIDUE_LIMIT_V):
    """Stage input, decision and residue of every cycle, by set.

    The decisions are forced from a prediction, which the circuit leaves a little more each
    cycle. Once a residue leaves the swing, the rest of that conversion is dropped, because an
    overdriven output is not the stage the model describes.
    """
    inputs_x = np.asarray(inputs_x, dtype=float)
    decisions = np.asarray(decisions)
    residues = np.asarray(residues, dtype=float)
    count = inputs_x.size
    if decisions.shape != (count, RESIDUE_CYCLES) or residues.shape != (count, RESIDUE_CYCLES):
        raise ValueError(f"need {count} x {RESIDUE_CYCLES} decisions and residues, got "
                         f"{decisions.shape} and {residues.shape}")
    if not np.all(np.isfinite(residues)):
        raise ValueError("residues contain NaN or infinity")

    points = {name: ([], [], []) for name in SETS}
    for n in range(count):
        v = inputs_x[n] * FULL_SCALE_V
        for k in range(RESIDUE_CYCLES):
            r = residues[n, k]
            if abs(r) > limit_v:
                break
            target = points[cycle_set(k)]
            target[0].append(v)
            target[1].append(decisions[n, k])
            target[2].append(r)
            v = r
    return {name: tuple(np.array(part) for part in parts) for name, parts in points.items()}


def fit_table(x, y, points=TABLE_POINTS, max_degree=MAX_DEGREE):
    """Polynomial through scattered residues of one set and decision, tabulated on a grid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 4:
        raise ValueError(f"only {x.size} residues to tabulate, need 4")
    low, high = x.min(), x.max()
    if not high - low > 1e-3:
        raise ValueError("residues span less than 1 mV of stage input")
    degree = min(max_degree, x.size // 3)
    middle, half = (high + low) / 2, (high - low) / 2
    coefficients = np.polynomial.polynomial.polyfit((x - middle) / half, y, degree)
    grid = np.linspace(low, high, points)
    values = np.polynomial.polynomial.polyval((grid - middle) / half, coefficients)
    return Table(low, grid[1] - grid[0], values)


def fit_tables(points):
    """Tables of every set and decision, and the rms error of the tables at the points in V."""
    tables = {}
    errors = []
    for set_name in SETS:
        x, d, y = points[set_name]
        for decision in DECISIONS:
            chosen = d == decision
            try:
                table = fit_table(x[chosen], y[chosen])
            except ValueError as error:
                raise ValueError(f"set {set_name}, decision {decision}: {error}") from None
            tables[(set_name, decision)] = table
            errors.append(table(x[chosen]) - y[chosen])
    errors = np.concatenate(errors)
    return tables, float(np.sqrt(np.mean(errors**2)))


def kt(temperature_k):
    return BOLTZMANN * temperature_k


def sampled_noise(temperature_k, cap_f, sum_cap_f, amplifier_v):
    """Input-referred sample noise and per-cycle residue noise, both differential rms in V.

    A set opens its top plates at VBP with Cs and Cf on them, so each side keeps a charge of
    variance kT (Cs + Cf), which reaches the output as charge over Cf when the set amplifies.
    The first cycle has gain 1, so that is the input sample's noise. A tracking set's sample is
    amplified by 2 in the next cycle, so referred to the residue it sampled it is half that. The
    summing-node reset leaves kT Csum on each side in the same way.
    """
    sample = math.sqrt(2 * kt(temperature_k) * 2 * cap_f) / cap_f
    tracking = sample / 2
    reset = math.sqrt(2 * kt(temperature_k) * sum_cap_f) / cap_f
    cycle = math.sqrt(tracking**2 + reset**2 + amplifier_v**2)
    return sample, cycle


def synthetic_stage(set_name, decisions, x, gain_error=0.02, cubic=0.6):
    """An ideal stage with a small cubic and a gain error, as a stand-in for transistor runs."""
    u = ideal_stage(set_name, decisions, x)
    return (1 - gain_error) * u - cubic * u**3


def assemble(tables, temperature_k, track_tau_ns, cap_f, sum_cap_f, amplifier_noise_v,
             gate_cap_f, sensitivities, thresholds=(THRESHOLD_V, -THRESHOLD_V)):
    input_noise, cycle_noise = sampled_noise(temperature_k, cap_f, sum_cap_f, amplifier_noise_v)
    scalars = {
        "temperature_k": temperature_k,
        "track_tau_ns": track_tau_ns,
        "input_noise_v": input_noise,
        "cycle_noise_v": cycle_noise,
        "refresh_gate_cap_f": gate_cap_f,
        "refresh_sensitivity_first": sensitivities[0],
        "refresh_sensitivity_a": sensitivities[1],
        "refresh_sensitivity_b": sensitivities[2],
        "threshold_hi_v": thresholds[0],
        "threshold_lo_v": thresholds[1],
        "noise_seed": NOISE_SEED,
    }
    return Parameters(scalars, tables)


def synthetic_parameters(conversions=48):
    inputs_x, decisions = sweep(conversions)
    residues = np.zeros(decisions.shape)
    v = inputs_x * FULL_SCALE_V
    for k in range(RESIDUE_CYCLES):
        v = synthetic_stage(cycle_set(k), decisions[:, k], v)
        residues[:, k] = v
    tables, error_v = fit_tables(residue_points(inputs_x, decisions, residues))
    parameters = assemble(tables, 300.15, 0.5, NOMINAL_CAP_F, 0.5e-12, 100e-6, 1.25e-12,
                          (3.0, 3.0, 3.0))
    return parameters, error_v


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synthetic", metavar="FILE",
                        help="write parameters of a synthetic stage (ideal with a small cubic)")
    args = parser.parse_args(argv)

    if args.synthetic:
        parameters, error_v = synthetic_parameters()
        model_params.write(args.synthetic, parameters,
                           "Generated by fercal/model_fit.py --synthetic: an ideal stage with a "
                           "2% gain error and a small cubic, not a transistor fit")
        print(f"table_fit_rms_mv = {error_v * 1e3:.4f}")
        return 0
    parser.error("nothing to do")


if __name__ == "__main__":
    sys.exit(main())
