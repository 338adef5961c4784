"""Runs of the real-number model under Icarus, driven by fercal_seq."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from fercal.invmap import CYCLES

SOURCES = ("model/fercal_model_tb.sv", "model/fercal_model.sv", "rtl/fercal_seq.sv")
RESIDUE_CYCLES = 11


def run(folder, root, parameters_path, inputs_x, forced=None, stage_inputs=None):
    """Decisions (n x 12) and residues (n x 11, V) of one frame per input.

    forced, of shape (n, 11), replaces the model's comparators by d1 to d11 of each frame.
    stage_inputs, of shape (n, 10), gives the stage input in volts of cycles 2 to 11, which
    each amplifying set then holds in place of its own sample.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_x = np.asarray(inputs_x, dtype=float)
    if inputs_x.ndim != 1 or inputs_x.size == 0 or not np.all(np.isfinite(inputs_x)):
        raise ValueError("need a non-empty list of finite inputs")
    shutil.copyfile(parameters_path, folder / "fercal_model.params")
    np.savetxt(folder / "inputs.txt", inputs_x, fmt="%.12g")
    arguments = ["+inputs=inputs.txt"]
    if forced is not None:
        forced = np.asarray(forced)
        if forced.shape != (inputs_x.size, RESIDUE_CYCLES):
            raise ValueError(f"forced decisions must be {inputs_x.size} x {RESIDUE_CYCLES}")
        np.savetxt(folder / "forced.txt", forced, fmt="%d")
        arguments.append("+forced=forced.txt")
    if stage_inputs is not None:
        stage_inputs = np.asarray(stage_inputs, dtype=float)
        if stage_inputs.shape != (inputs_x.size, RESIDUE_CYCLES - 1):
            raise ValueError(f"stage inputs must be {inputs_x.size} x {RESIDUE_CYCLES - 1}")
        if not np.all(np.isfinite(stage_inputs)):
            raise ValueError("stage inputs contain NaN or infinity")
        np.savetxt(folder / "stage_inputs.txt", stage_inputs, fmt="%.12g")
        arguments.append("+stage_inputs=stage_inputs.txt")

    with open(folder / "model.log", "w") as log:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"),
                                *(str(Path(root) / source) for source in SOURCES)],
                               stdout=log, stderr=subprocess.STDOUT)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed, see {folder / 'model.log'}")
        sim = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / "model.log").read_text()
    if sim.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise RuntimeError(f"model run failed, see {folder / 'model.log'}")

    decisions = np.loadtxt(folder / "decisions.txt", dtype=int, ndmin=2)
    if decisions.shape != (inputs_x.size, CYCLES):
        raise ValueError(f"model gave decisions of shape {decisions.shape}")
    rows = np.loadtxt(folder / "residues.txt", ndmin=2)
    residues = np.full((inputs_x.size, RESIDUE_CYCLES), np.nan)
    for frame, cycle, _, _, value in rows:
        residues[int(frame), int(cycle) - 1] = value
    if rows.shape[0] != residues.size or not np.all(np.isfinite(residues)):
        raise ValueError("model did not give exactly 11 residues per frame")
    return decisions, residues
