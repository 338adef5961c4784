"""Command bench `residue`: the stage's inverse residue map in every cycle, fitted by a cubic.

signoff runs this once per corner from the project root. The stage comes from $SIGNOFF_NETLIST
(schematic now, extracted once drawn); the rest of the converter comes from cells/.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fercal import stimulus
from fercal.decisions import read_decisions
from fercal.fit import RESIDUE_FULL_SCALE_V, fit_residue

DECK = Path("benches/residue.sp")
OTHER_CELLS = ("fercal_sampler", "fercal_comp", "fercal_bias")
INPUT_FULL_SCALE_V = 0.6
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(path, root):
    """Inline every `.include $ROOT/...` and replace other $ROOT, since ngspice knows neither."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(root / match.group(1), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write_deck(folder, root, header, netlist):
    body = expand(root / DECK, root)
    cells = [f".include {root / 'cells' / (name + '.spice')}" for name in OTHER_CELLS]
    deck = [body[0], f".include {header}", f".include {netlist}", *cells, *body[1:]]
    (folder / "residue.sp").write_text("\n".join(deck) + "\n")
    stimulus.write_include(folder / "residue_stimulus.inc", stimulus.residue_values(),
                           bench="residue")


def read_record(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 2:
        raise ValueError(f"{path}: expected 4 columns (time, outp, time, outn)")
    return table[:, 0] * 1e9, table[:, 1] - table[:, 3]


def cycle_points(levels, decisions, times_ns, residue_v):
    """Stage input, output and decision of every cycle, split into first cycle, set A, set B."""
    first, set_a, set_b = ([], [], []), ([], [], []), ([], [], [])
    for n, x in enumerate(levels):
        instants = stimulus.residue_instants_ns(n)
        if instants[-1] > times_ns[-1]:
            raise ValueError(f"record ends before conversion {n} does")
        out = np.interp(instants, times_ns, residue_v)
        points = [(first, x * INPUT_FULL_SCALE_V, out[0], decisions[n, 0])]
        for k in range(1, 11):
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

    write_deck(folder, root, header, netlist)
    with open(folder / "residue.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "residue.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"residue: ngspice failed, see {folder / 'residue.log'}", file=sys.stderr)
        return 1

    try:
        levels = stimulus.residue_values()
        record = read_decisions(folder / "decisions.txt")
        if record.decisions.shape[0] != levels.size:
            raise ValueError(f"{record.decisions.shape[0]} conversions, expected {levels.size}")
        times_ns, residue_v = read_record(folder / "residue.txt")
        groups = cycle_points(levels, record.decisions, times_ns, residue_v)
        scales = (INPUT_FULL_SCALE_V, RESIDUE_FULL_SCALE_V, RESIDUE_FULL_SCALE_V)
        results = {}
        for name, (stage_in, stage_out, decisions), scale in zip(
                ("first", "set_a", "set_b"), groups, scales):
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
