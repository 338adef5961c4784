"""Command bench `residue`: the stage's inverse residue map in every cycle, fitted by a cubic.

The stage comes from $SIGNOFF_NETLIST (extracted once drawn) and runs with the sampler and bias of
cells/, with the phases and decisions forced (fercal.stage_run).
"""

import os
import sys
from pathlib import Path

import numpy as np

from fercal import stage_run, stimulus
from fercal.fit import RESIDUE_FULL_SCALE_V, fit_residue

INPUT_FULL_SCALE_V = 0.6

# Decisions come from an ideal chain with thresholds of 65 and 85 mV on alternate levels, so the
# fit covers the stage inputs that comparators 10 mV off their nominal 75 mV would leave. The
# chain's gain is near the stage's own, because forced decisions let any gain error double every
# cycle; where the residues have run away all the same, the points are left out below.
THRESHOLDS_V = (0.065, 0.085)
CHAIN_GAIN = 1.95

# A point counts if its decision is one that comparators within 35 mV of +-75 mV could take on its
# stage input, and that input lies inside the stage's range.
THRESHOLD_V = 0.075
THRESHOLD_SPREAD_V = 0.035


def forced_decisions(levels):
    decisions = np.zeros((len(levels), stage_run.CYCLES), int)
    for n, x in enumerate(levels):
        threshold = THRESHOLDS_V[n % len(THRESHOLDS_V)]
        decisions[n] = stage_run.ideal_decisions([x], gain=CHAIN_GAIN, threshold_v=threshold)[0]
    return decisions


def operating_points(stage_input_v, stage_output_v, decisions, input_range_v):
    """The points of one group that a converter can reach, as three arrays."""
    stage_input_v = np.asarray(stage_input_v, dtype=float)
    stage_output_v = np.asarray(stage_output_v, dtype=float)
    decisions = np.asarray(decisions)
    low = THRESHOLD_V - THRESHOLD_SPREAD_V
    high = THRESHOLD_V + THRESHOLD_SPREAD_V
    reachable = np.where(decisions == 2, stage_input_v > low,
                         np.where(decisions == 0, stage_input_v < -low,
                                  np.abs(stage_input_v) < high))
    keep = reachable & (np.abs(stage_input_v) <= input_range_v)
    return stage_input_v[keep], stage_output_v[keep], decisions[keep]


def cycle_points(levels, decisions, residues):
    """Stage input, output and decision of every cycle, split into first cycle, set A, set B."""
    residues = np.asarray(residues, dtype=float)
    if residues.shape != (len(levels), stage_run.CYCLES):
        raise ValueError(f"residues must be {len(levels)} x {stage_run.CYCLES}, "
                         f"got {residues.shape}")
    first, set_a, set_b = ([], [], []), ([], [], []), ([], [], [])
    for n, x in enumerate(levels):
        out = residues[n]
        points = [(first, x * INPUT_FULL_SCALE_V, out[0], decisions[n, 0])]
        for k in range(1, stage_run.CYCLES):
            target = set_b if k % 2 else set_a
            points.append((target, out[k - 1], out[k], decisions[n, k]))
        for target, stage_in, stage_out, decision in points:
            target[0].append(stage_in)
            target[1].append(stage_out)
            target[2].append(decision)
    return first, set_a, set_b


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"residue: {missing} is not set", file=sys.stderr)
        return 2

    # a warm-up frame first, because the first frame after wake runs on a settling bias
    levels = stimulus.residue_values()
    frames = np.concatenate([[0.0], levels])
    decisions = forced_decisions(frames)
    try:
        residues = stage_run.run_stage(folder, header, netlist, frames, decisions, root)[1:]
        decisions = decisions[1:]
    except RuntimeError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1

    try:
        groups = cycle_points(levels, decisions, residues)
        scales = (INPUT_FULL_SCALE_V, RESIDUE_FULL_SCALE_V, RESIDUE_FULL_SCALE_V)
        results = {}
        groups = [operating_points(*group, scale) for group, scale in zip(groups, scales)]
        for name, (stage_in, stage_out, decisions), scale in zip(
                ("first", "set_a", "set_b"), groups, scales):
            print(f"points_{name} = {stage_in.size}")
            coefficients, rms_lsb = fit_residue(stage_in, stage_out, decisions, scale)
            results[name] = rms_lsb
            print(f"fit_{name}_lsb = {rms_lsb:.4f}")
            print(f"alpha1_{name} = {coefficients.alpha1:.5f}")
            print(f"beta_{name} = {coefficients.beta:.5f}")

        # one cubic for every cycle, as the correction filter has it
        joint = [np.concatenate(parts) for parts in zip(*groups)]
        joint_scale = np.concatenate([np.full(len(group[0]), scale)
                                      for group, scale in zip(groups, scales)])
        coefficients, joint_lsb = fit_residue(*joint, joint_scale)
        print(f"fit_joint_lsb = {joint_lsb:.4f}")
        print(f"beta_joint = {coefficients.beta:.5f}")
    except ValueError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1

    print(f"fit_rms_lsb = {max(results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
