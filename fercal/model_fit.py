"""Parameters of the real-number model from block runs at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from fercal import model_noise, model_params, refresh_bench, stage_run
from fercal.model_params import DECISIONS, SETS, Parameters, Table

FULL_SCALE_V = 0.6
DAC_STEP_V = 0.3
THRESHOLD_V = 0.075
RESIDUE_CYCLES = 11
BOLTZMANN = 1.380649e-23

TABLE_POINTS = 129
MAX_DEGREE = 5
RESIDUE_LIMIT_V = 0.32
FIT_LIMIT_MV = 0.1
NOISE_SEED = 1

NOMINAL_CAP_F = 1.0e-12
NOMINAL_GATE_CAP_F = 1.25e-12

# Input tracking: the input switch's worst on-resistance over its range (0.45 kOhm at
# slow_cold) and the 50 ohm source on 1 pF. It leaves e^-80 of the last level after a high half.
TRACK_TAU_NS = 0.5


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


# First-cycle input and decision of each fit frame, spread over the summing-node charge that
# the first cycle can leave
FIRST_CYCLES = ((-0.85, 0), (-0.2, 1), (0.25, 1), (0.8, 2))

# The forced decisions of a fit frame come from a chain predicted with thresholds drawn between
# 20 and 130 mV and every residue 2.5% under the ideal one, as the stage runs give at typ. A
# prediction at the ideal gain pushes the later cycles of a frame out of the swing sooner.
PREDICTED_SCALE = 0.975
THRESHOLD_RANGE_V = (0.02, 0.13)

# The first frame of a run follows the wake on a bias that is still settling, so every run
# starts with one frame that no figure uses.
WARM_UP_FRAMES = 1


def sweep(seed=3):
    """Inputs and forced decisions of the fit frames, the warm-up frame first."""
    rng = np.random.default_rng(seed)
    inputs_x = np.array([x for x, _ in FIRST_CYCLES])
    decisions = np.zeros((inputs_x.size, RESIDUE_CYCLES), dtype=int)
    v = np.empty(inputs_x.size)
    for n, (x, decision) in enumerate(FIRST_CYCLES):
        decisions[n, 0] = decision
        v[n] = PREDICTED_SCALE * (x * FULL_SCALE_V - (decision - 1) * DAC_STEP_V)
    for k in range(1, RESIDUE_CYCLES):
        threshold = rng.uniform(*THRESHOLD_RANGE_V, inputs_x.size)
        d = np.where(v > threshold, 2, np.where(v < -threshold, 0, 1))
        decisions[:, k] = d
        v = PREDICTED_SCALE * (2 * v - (d - 1) * DAC_STEP_V)
    warm_x = np.zeros(WARM_UP_FRAMES)
    warm_decisions = np.ones((WARM_UP_FRAMES, RESIDUE_CYCLES), dtype=int)
    return np.concatenate([warm_x, inputs_x]), np.vstack([warm_decisions, decisions])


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


def set_gain(set_name):
    return 1.0 if set_name == "first" else 2.0


def charge(set_name, decisions, x):
    return set_gain(set_name) * np.asarray(x, dtype=float) - (np.asarray(decisions) - 1) * DAC_STEP_V


def table_range(set_name, decision):
    """Stage inputs over which a decision leaves the summing-node charge within the swing."""
    centre = (decision - 1) * DAC_STEP_V
    gain = set_gain(set_name)
    return (centre - RESIDUE_LIMIT_V) / gain, (centre + RESIDUE_LIMIT_V) / gain


def design_columns(group, decisions, q, degree):
    """Columns of the joint fit for points of one set.

    One amplifier serves every set, so the terms in q^2 and above are shared. Each set has a
    slope of its own (its capacitor ratio), and an offset for each decision (reference level and
    switch charge). The decision does not change the feedback factor, so it gets no slope.
    """
    shared = [q**j for j in range(2, degree + 1)]
    own = []
    for set_name in SETS:
        in_set = np.full(q.shape, float(group == set_name))
        own.extend(in_set * (decisions == decision) for decision in DECISIONS)
        own.append(in_set * q)
    return np.column_stack(shared + own)


def fit_tables(points, points_per_table=TABLE_POINTS, max_degree=MAX_DEGREE):
    """Tables of every set and decision, and the rms error of the fit at the points in V."""
    columns, targets = [], []
    for set_name in SETS:
        x, d, y = points[set_name]
        for decision in DECISIONS:
            if np.count_nonzero(d == decision) < 1:
                raise ValueError(f"set {set_name}: too few residues with decision {decision}")
        columns.append((set_name, d, charge(set_name, d, x)))
        targets.append(y)
    count = sum(y.size for y in targets)
    own = 3 * 4
    degree = int(min(max_degree, count - own - 1))
    if degree < 2:
        raise ValueError(f"{count} residues are too few for the fit")
    matrix = np.vstack([design_columns(name, d, q, degree) for name, d, q in columns])
    targets = np.concatenate(targets)
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the residues do not determine the fit")
    error_v = float(np.sqrt(np.mean((matrix @ solution - targets)**2)))

    tables = {}
    for set_name in SETS:
        for decision in DECISIONS:
            low, high = table_range(set_name, decision)
            grid = np.linspace(low, high, points_per_table)
            decisions = np.full(points_per_table, decision)
            values = design_columns(set_name, decisions, charge(set_name, decisions, grid),
                                    degree) @ solution
            tables[(set_name, decision)] = Table(grid[0], grid[1] - grid[0], values)
    return tables, error_v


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


def fit_points(inputs_x, decisions, residues):
    """Points of the fit from a run of sweep(), the warm-up frames left out."""
    used = slice(WARM_UP_FRAMES, None)
    return residue_points(np.asarray(inputs_x)[used], np.asarray(decisions)[used],
                          np.asarray(residues)[used])


def quiet_parameters(tables, temperature_k):
    """Parameters with every noise term at zero, for comparisons with transient runs."""
    parameters = assemble(tables, temperature_k, TRACK_TAU_NS, NOMINAL_CAP_F, 0.0, 0.0,
                          NOMINAL_GATE_CAP_F, (0.0, 0.0, 0.0))
    parameters.scalars.update(input_noise_v=0.0, cycle_noise_v=0.0)
    return parameters


def synthetic_parameters():
    inputs_x, decisions = sweep()
    residues = np.zeros(decisions.shape)
    v = inputs_x * FULL_SCALE_V
    for k in range(RESIDUE_CYCLES):
        v = synthetic_stage(cycle_set(k), decisions[:, k], v)
        residues[:, k] = v
    tables, error_v = fit_tables(fit_points(inputs_x, decisions, residues))
    parameters = assemble(tables, 300.15, 0.5, NOMINAL_CAP_F, 0.5e-12, 100e-6,
                          NOMINAL_GATE_CAP_F, (3.0, 3.0, 3.0))
    return parameters, error_v


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dvdd": float(os.environ["SIGNOFF_DVDD"]),
            "describe": (f"{os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, "
                         f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C)"),
        }
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run this through signoff") from None


def fit_stage(folder, root, header, netlist):
    """Tables from one stage run of the fit frames, their rms error in V, and the points used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_x, decisions = sweep()
    residues = stage_run.run_stage(folder, header, netlist, inputs_x, decisions, root=root)
    np.savetxt(folder / "fit_residues.txt", np.column_stack([inputs_x, decisions, residues]),
               fmt="%.9g", header="x d1..d11 residues 1..11 (V)")
    points = fit_points(inputs_x, decisions, residues)
    tables, error_v = fit_tables(points)
    return tables, error_v, sum(part[0].size for part in points.values())


def fit_corner(folder, root, header, netlist, temperature_c, dvdd):
    """Model parameters from the fit frames, the refresh run and the noise run at one corner.

    Returns the parameters and a dict of the fit's figures.
    """
    folder = Path(folder)
    (folder / "refresh").mkdir(parents=True, exist_ok=True)
    tables, error_v, count = fit_stage(folder / "fit", root, header, netlist)
    refresh = refresh_bench.measure(folder / "refresh", root, header, netlist, temperature_c)
    noise = model_noise.run(folder / "noise", root, header, netlist, dvdd)

    sensitivities = (refresh["residue_per_mv_first"], refresh["residue_per_mv_set_a"],
                     refresh["residue_per_mv_set_b"])
    parameters = assemble(tables, temperature_c + 273.15, TRACK_TAU_NS, noise["cap_f"],
                          noise["sum_cap_f"], noise["amplifier_noise_v"],
                          refresh["gate_cap_ff"] * 1e-15, sensitivities)
    figures = dict(noise, error_v=error_v, points=count,
                   refresh_input_per_mv=refresh["input_per_mv"],
                   refresh_noise_uv=refresh["noise_uv"])
    return parameters, figures


def print_figures(parameters, figures):
    """Figures of a fit. The noise figures are estimates from .noise and kT/C."""
    scalars = parameters.scalars
    error_v = figures["error_v"]
    refresh_v = math.sqrt(2 * kt(scalars["temperature_k"]) / scalars["refresh_gate_cap_f"])
    print(f"table_fit_rms_mv = {error_v * 1e3:.4f}")
    print(f"table_fit_points = {figures['points']}")
    print(f"amplifier_noise_estimate_uv = {figures['amplifier_noise_v'] * 1e6:.1f}")
    print(f"input_noise_estimate_uv = {scalars['input_noise_v'] * 1e6:.1f}")
    print(f"cycle_noise_estimate_uv = {scalars['cycle_noise_v'] * 1e6:.1f}")
    print(f"refresh_gate_noise_estimate_uv = {refresh_v * 1e6:.1f}")
    print(f"refresh_gate_cap_ff = {scalars['refresh_gate_cap_f'] * 1e15:.1f}")
    for name in ("first", "a", "b"):
        print(f"refresh_residue_per_v_{name} = {scalars['refresh_sensitivity_' + name]:.4f}")
    print(f"refresh_input_noise_estimate_uv = {figures['refresh_noise_uv']:.1f}")
    print(f"cap_ff = {figures['cap_f'] * 1e15:.1f}")
    print(f"sum_cap_ff = {figures['sum_cap_f'] * 1e15:.1f}")
    if error_v * 1e3 > FIT_LIMIT_MV:
        print(f"model_fit: the tables miss the stage runs by {error_v * 1e3:.4f} mV rms, "
              f"more than {FIT_LIMIT_MV} mV", file=sys.stderr)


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

    try:
        env = environment()
        parameters, figures = fit_corner(env["folder"], Path.cwd(), env["header"],
                                         env["netlist"], env["temp"], env["dvdd"])
    except (RuntimeError, ValueError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    model_params.write(env["folder"] / "fercal_model.params", parameters,
                       f"Generated by fercal/model_fit.py at corner {env['describe']} from stage "
                       "runs of the signed-off netlist")
    print_figures(parameters, figures)
    return 0 if figures["error_v"] * 1e3 <= FIT_LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main())
