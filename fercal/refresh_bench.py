"""Command bench `refresh`: the residue offset that the NMOS-gate refresh leaves, and its noise.

Every clock 0 the gates GNP and GNN are set to VBN through one switch each, so each conversion
starts with a new kT/C difference between them, held through all eleven cycles. We measure the
residue per mV of gate difference on transistors and the gate node's capacitance, and from them
estimate the input-referred noise of the refresh. ngspice has no periodic noise analysis, so the
noise figures are estimates from kT/C and say so.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from fercal import stage_run, stimulus

BOLTZMANN = 1.380649e-23
LSB_V = 1.2 / 1024
INPUT_FULL_SCALE_V = 0.6

# A bench step through 5 fF moves each gate about 2.5 mV late in the reset half of clock 0, after
# the refresh and the held switches have opened, which keeps three cycles of residue linear with
# all decisions 1.
INJECT_F = 5e-15
INJECT_STEP_V = 0.63
INJECT_AFTER_NS = 30.0
INPUT_STEP_X = 0.01
CYCLES_USED = 3

# -1 dBFS sine, and every thermal term but the refresh as the architecture's budget has it
SINE_RMS_V = INPUT_FULL_SCALE_V * 10 ** (-1 / 20) / np.sqrt(2)
OTHER_THERMAL_V = 0.20e-3

INJECTION = """\
* gate step through bench capacitors on the stage's gate nodes
vinjp injp 0 pwl(0 0 {at}n 0 {end}n {step})
vinjn injn 0 pwl(0 0 {at}n 0 {end}n {minus})
cinjp injp xstage.gnp {cap}
cinjn injn xstage.gnn {cap}
"""

MEASURES = """\
meas tran gnp_before find v(xstage.gnp) at={before}n
meas tran gnn_before find v(xstage.gnn) at={before}n
meas tran gnp_after find v(xstage.gnp) at={after}n
meas tran gnn_after find v(xstage.gnn) at={after}n
let gate_difference = (gnp_after - gnn_after) - (gnp_before - gnn_before)
echo "gate_difference = $&gate_difference"
"""


def read_printed(log_text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if not match:
        raise ValueError(f"no value of {name} in the log")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


# The first frame after wake runs on a bias that is still settling, so it is not a reference.
GATE_FRAME = 3


def frames():
    """A frame after wake, the reference, the input step, and the frame with the gates apart."""
    inputs = np.array([0.0, 0.0, INPUT_STEP_X, 0.0])
    decisions = np.ones((4, stage_run.CYCLES), int)
    return inputs, decisions


def sensitivity(residues, gate_difference_v, input_step_v):
    """Residue offset of each cycle per volt of gate difference, and the stage gains.

    residues holds the first CYCLES_USED residues of the reference frame, the frame with the
    input step and the frame with the gates apart.
    """
    residues = np.asarray(residues, dtype=float)
    if residues.ndim != 2 or residues.shape[0] != 3 or residues.shape[1] < CYCLES_USED:
        raise ValueError("need three frames of at least three residues")
    if not np.all(np.isfinite(residues)) or gate_difference_v == 0 or input_step_v == 0:
        raise ValueError("bad residues or steps")
    reference, stepped, offset = residues[:, :CYCLES_USED]

    # gains from the input step, the first cycle's against the stage input
    moved = stepped - reference
    gains = np.concatenate([[moved[0] / input_step_v], moved[1:] / moved[:-1]])

    # each cycle's own offset, less what the cycle before passed on
    shift = offset - reference
    own = shift.copy()
    own[1:] -= gains[1:] * shift[:-1]
    return own / gate_difference_v, gains


def input_referred(per_volt, gains, cycles=stage_run.CYCLES):
    """Input-referred offset per volt of gate difference over all cycles of a conversion.

    per_volt and gains are for the first cycle, then set B, then set A, and the sets alternate
    from there, so cycle k is divided by the gains of every cycle up to it.
    """
    total = 0.0
    path_gain = 1.0
    for cycle in range(cycles):
        group = 0 if cycle == 0 else (1 if cycle % 2 == 1 else 2)
        path_gain *= gains[group]
        total += per_volt[group] / path_gain
    return total


def node_capacitance(gate_difference_v):
    """Each gate node's capacitance from the differential move that the bench step gave."""
    move = gate_difference_v / 2
    if not 0 < move < INJECT_STEP_V:
        raise ValueError(f"gates moved {gate_difference_v} V apart for {INJECT_STEP_V} V steps")
    return INJECT_F * (INJECT_STEP_V / move - 1)


def kt_c_difference(temp_c, capacitance_f):
    """rms difference of two nodes of this capacitance, each sampled once."""
    if capacitance_f <= 0:
        raise ValueError("capacitance must be positive")
    return float(np.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance_f))


def sndr_estimate_db(noise_v, other_v=OTHER_THERMAL_V):
    quantization_v = LSB_V / np.sqrt(12)
    total = np.sqrt(quantization_v**2 + other_v**2 + noise_v**2)
    return float(20 * np.log10(SINE_RMS_V / total))


def measure(folder, root, header, netlist, temp_c):
    """One stage run at this corner; the refresh's figures, noise as a kT/C estimate."""
    folder = Path(folder)
    inputs, decisions = frames()
    step_ns = stimulus.sample_ns(GATE_FRAME) + INJECT_AFTER_NS
    extra = INJECTION.format(at=f"{step_ns:.3f}", end=f"{step_ns + 1:.3f}",
                             step=INJECT_STEP_V, minus=-INJECT_STEP_V, cap=INJECT_F)
    measures = MEASURES.format(before=f"{step_ns - 2:.3f}", after=f"{step_ns + 8:.3f}")
    stage_run.write_deck(folder, root, header, netlist, inputs, decisions, extra=extra,
                         saves="v(xstage.gnp) v(xstage.gnn)", measures=measures)
    stage_run.simulate(folder)
    text = (folder / "stage.log").read_text(errors="replace")
    gate_difference = read_printed(text, "gate_difference")
    times_ns, residue_v = stage_run.read_record(folder / "residue.txt")
    residues = stage_run.residues_at(times_ns, residue_v, len(inputs))[1:]
    gate_cap = node_capacitance(gate_difference)

    per_volt, gains = sensitivity(residues, gate_difference, INPUT_STEP_X * INPUT_FULL_SCALE_V)
    referred = input_referred(per_volt, gains)
    gate_noise_v = kt_c_difference(temp_c, gate_cap)
    noise_v = abs(referred) * gate_noise_v
    return {"residue_per_mv_first": per_volt[0], "residue_per_mv_set_b": per_volt[1],
            "residue_per_mv_set_a": per_volt[2], "gain_first": gains[0],
            "gain_set_b": gains[1], "gain_set_a": gains[2],
            "gate_step_mv": gate_difference * 1e3, "gate_cap_ff": gate_cap * 1e15,
            "input_per_mv": referred, "gate_noise_uv": gate_noise_v * 1e6,
            "noise_uv": noise_v * 1e6, "noise_lsb": noise_v / LSB_V,
            "sndr_estimate_db": sndr_estimate_db(noise_v)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"refresh: environment: {error}", file=sys.stderr)
        return 2

    try:
        figures = measure(folder, Path.cwd(), header, netlist, temp_c)
    except (RuntimeError, ValueError) as error:
        print(f"refresh: {error}", file=sys.stderr)
        return 1

    print("note: gate_noise_uv, noise_uv, noise_lsb and sndr_estimate_db are estimates from kT/C")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
