"""Parameters of the real-number model from block runs at one corner."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fercal import model_noise, model_params
from fercal.model_params import DECISIONS, SETS, Parameters, Table

FULL_SCALE_V = 0.6
DAC_STEP_V = 0.3
THRESHOLD_V = 0.075
RESIDUE_CYCLES = 11
BOLTZMANN = 1.380649e-23

FIT_CONVERSIONS = 24
TABLE_POINTS = 65
MAX_DEGREE = 7
RESIDUE_LIMIT_V = 0.32
FIT_LIMIT_MV = 0.1
NOISE_SEED = 1

NOMINAL_CAP_F = 1.0e-12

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


def set_gain(set_name):
    return 1.0 if set_name == "first" else 2.0


def fit_set(set_name, x, d, y, points=TABLE_POINTS, max_degree=MAX_DEGREE):
    """Tables of one set for the three decisions, from scattered residues.

    Every decision shares one amplifier, so the residue is fitted as one polynomial of the
    charge that the set puts on the summing node, q = g x - (d - 1) 0.3 V, with an offset and
    a slope of its own for each decision (its reference level and switch). Each decision's
    table spans the stage inputs seen with that decision.
    """
    x = np.asarray(x, dtype=float)
    d = np.asarray(d)
    y = np.asarray(y, dtype=float)
    q = set_gain(set_name) * x - (d - 1) * DAC_STEP_V
    for decision in DECISIONS:
        chosen = x[d == decision]
        if chosen.size < 3 or np.ptp(chosen) < 1e-3:
            raise ValueError(f"set {set_name}: decision {decision} has {chosen.size} residues "
                             "over less than 1 mV, too few to tabulate")
    degree = int(min(max_degree, (x.size - 6) // 3 + 1))
    if degree < 2:
        raise ValueError(f"set {set_name}: {x.size} residues are too few")

    def columns(q, d):
        shared = [q**j for j in range(2, degree + 1)]
        own = [(d == decision) * power for decision in DECISIONS for power in (np.ones_like(q), q)]
        return np.column_stack(shared + own)

    solution, _, rank, _ = np.linalg.lstsq(columns(q, d), y, rcond=None)
    if rank < 6 + degree - 1:
        raise ValueError(f"set {set_name}: residues do not determine the fit")

    tables = {}
    for decision in DECISIONS:
        chosen = x[d == decision]
        grid = np.linspace(chosen.min(), chosen.max(), points)
        grid_q = set_gain(set_name) * grid - (decision - 1) * DAC_STEP_V
        values = columns(grid_q, np.full(points, decision)) @ solution
        tables[decision] = Table(grid[0], grid[1] - grid[0], values)
    return tables


def fit_tables(points):
    """Tables of every set and decision, and the rms error of the tables at the points in V."""
    tables = {}
    errors = []
    for set_name in SETS:
        x, d, y = points[set_name]
        for decision, table in fit_set(set_name, x, d, y).items():
            tables[(set_name, decision)] = table
            chosen = d == decision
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


def fit_corner(folder, root, header, netlist, temperature_c, dvdd, conversions=FIT_CONVERSIONS):
    """Model parameters from stage runs and the noise run at one corner.

    Returns the parameters, the tables' rms error in V, and the noise run's figures.
    """
    try:
        from fercal import stage_run
    except ImportError:
        raise RuntimeError("the stage runs (fercal/stage_run.py) are not in this tree") from None
    for name in ("run_stage", "refresh_offsets"):
        if not hasattr(stage_run, name):
            raise RuntimeError(f"fercal/stage_run.py has no {name}()")

    folder = Path(folder)
    inputs_x, decisions = sweep(conversions)
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise_job = pool.submit(model_noise.run, folder / "noise", root, header, netlist, dvdd)
        (folder / "fit").mkdir(parents=True, exist_ok=True)
        residues = stage_run.run_stage(folder / "fit", header, netlist, inputs_x, decisions,
                                       root=root)
        refresh = stage_run.refresh_offsets(folder / "refresh", header, netlist, root=root)
        noise = noise_job.result()

    tables, error_v = fit_tables(residue_points(inputs_x, decisions, residues))
    parameters = assemble(tables, temperature_c + 273.15, TRACK_TAU_NS, noise["cap_f"],
                          noise["sum_cap_f"], noise["amplifier_noise_v"],
                          refresh["gate_cap_f"], refresh["sensitivity"])
    return parameters, error_v, noise


def print_figures(parameters, error_v, noise):
    """Figures of a fit. The noise figures are estimates from .noise and kT/C."""
    scalars = parameters.scalars
    refresh_v = math.sqrt(2 * kt(scalars["temperature_k"]) / scalars["refresh_gate_cap_f"])
    print(f"table_fit_rms_mv = {error_v * 1e3:.4f}")
    print(f"amplifier_noise_estimate_uv = {noise['amplifier_noise_v'] * 1e6:.1f}")
    print(f"input_noise_estimate_uv = {scalars['input_noise_v'] * 1e6:.1f}")
    print(f"cycle_noise_estimate_uv = {scalars['cycle_noise_v'] * 1e6:.1f}")
    print(f"refresh_gate_noise_estimate_uv = {refresh_v * 1e6:.1f}")
    print(f"cap_ff = {noise['cap_f'] * 1e15:.1f}")
    print(f"sum_cap_ff = {noise['sum_cap_f'] * 1e15:.1f}")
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
        parameters, error_v, noise = fit_corner(env["folder"], Path.cwd(), env["header"],
                                                env["netlist"], env["temp"], env["dvdd"])
    except (RuntimeError, ValueError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    model_params.write(env["folder"] / "fercal_model.params", parameters,
                       f"Generated by fercal/model_fit.py at corner {env['describe']} from stage "
                       "runs of the signed-off netlist")
    print_figures(parameters, error_v, noise)
    return 0 if error_v * 1e3 <= FIT_LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main())
