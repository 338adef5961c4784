"""The logic's LMS engine against fercal/lms.py on the same decisions, through Icarus."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fercal import stimulus
from fercal.invmap import LSB, Coefficients, reconstruct
from fercal.lms import step_size, table_reciprocal, train
from stage_model import convert

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in (
    "fercal_pkg.sv", "fercal_mul.sv", "fercal_filter.sv", "fercal_lms.sv")]
BENCH = ROOT / "benches" / "fercal_lms_tb.sv"
NAMES = ("alpha1", "alpha2", "alpha3", "beta", "gamma")

STAGE = {"gain": 1.89, "compression": 0.03, "even": 0.002, "offset": 0.01,
         "first_offsets": (0.03, -0.02), "later_offsets": (-0.04, 0.05)}
TRAINING = stimulus.staircase()[[0, 2, 4, 6, 9, 11, 13, 15]]
PASSES = 48
HALVING = 6

# The logic rebuilds x_1 in Q2.12 (an eighth of an LSB) and keeps the coefficients in Q1.23,
# so its optimum sits a little apart from the floating-point one, mostly along the directions
# in which the coefficients trade against each other. Rebuilt inputs must agree within a
# quarter of an LSB, two steps of the Q2.12 recursion.
COEFFICIENT_TOLERANCE = (1e-3, 2e-4, 1e-3, 2e-4, 1e-4)
REBUILD_TOLERANCE_LSB = 0.25


def references(levels):
    codes = np.clip(np.floor((levels + 1.0) * 2048.0 + 0.5), 0, 4095).astype(int)
    return codes, codes / 2048.0 - 1.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for the logic's LMS test")
    folder = tmp_path_factory.mktemp("rtl_lms")
    image = folder / "lms.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(SOURCES[0]), str(BENCH),
                    *map(str, SOURCES[1:])], check=True, capture_output=True)
    return folder, image


def run_bench(bench, lines):
    folder, image = bench
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(lines))
    result = subprocess.run(["vvp", "-n", str(image), f"+inputs={inputs}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"fercal_lms_tb stopped: {result.stdout}{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in NAMES or name == "updates":
            values[name] = int(value)
    if set(values) != set(NAMES) | {"updates"}:
        raise RuntimeError(f"fercal_lms_tb printed {sorted(values)}")
    return values["updates"], np.array([values[name] for name in NAMES]) / 2.0**23


def schedule(decisions, codes):
    lines = []
    for pass_index in range(PASSES):
        step = int(0x4000 * step_size(pass_index, 1.0, HALVING))
        for row, code in zip(decisions, codes):
            lines.append(f"{step} {' '.join(map(str, row))} {code}\n")
    return lines


@pytest.fixture(scope="module")
def trained(bench):
    decisions = convert(TRAINING, **STAGE)
    codes, reference_x = references(TRAINING)
    updates, logic = run_bench(bench, schedule(decisions, codes))
    assert updates == PASSES * TRAINING.size
    table = train(decisions, reference_x, passes=PASSES, halving=HALVING,
                  reciprocal=table_reciprocal)
    exact = train(decisions, reference_x, passes=PASSES, halving=HALVING)
    return logic, table.as_array(), exact.as_array()


@pytest.mark.parametrize("python", [1, 2], ids=["table_reciprocal", "exact_reciprocal"])
def test_same_coefficients_as_python(trained, python):
    logic, reference = trained[0], trained[python]
    assert np.all(np.abs(logic - reference) <= COEFFICIENT_TOLERANCE), (logic, reference)


def test_same_rebuilt_inputs_as_python(trained):
    logic, table, _ = trained
    inputs = np.linspace(-0.99, 0.99, 1001)
    decisions = convert(inputs, **STAGE)
    difference = reconstruct(decisions, Coefficients.from_array(logic)) \
        - reconstruct(decisions, Coefficients.from_array(table))
    assert np.max(np.abs(difference)) / LSB < REBUILD_TOLERANCE_LSB


def test_training_moves_away_from_nominal(trained):
    # a stage of gain 1.89 needs alpha1 near 1/1.89, not the nominal 0.5
    logic = trained[0]
    assert logic[0] == pytest.approx(1 / 1.89, abs=0.01)
    assert logic[3] == pytest.approx(0.5, abs=0.005)


def test_update_has_the_sign_of_the_error(bench):
    # one update from nominal with the reference above the rebuilt input raises beta
    decisions = convert(np.array([0.3]), **STAGE)
    line = f"16384 {' '.join(map(str, decisions[0]))} 3000\n"
    _, logic = run_bench(bench, [line])
    assert logic[3] > 0.5


def test_no_step_no_update(bench):
    decisions = convert(np.array([0.3]), **STAGE)
    _, logic = run_bench(bench, [f"0 {' '.join(map(str, decisions[0]))} 3000\n"])
    assert np.array_equal(logic, [0.5, 0.0, 0.0, 0.5, 0.0])


@pytest.mark.parametrize("line", ["16384 1 1 1\n", "16384 1 1 1 1 1 1 1 1 1 1 1 3 2048\n",
                                  "16384 1 1 1 1 1 1 1 1 1 1 1 1 4096\n"])
def test_garbled_input_stops_the_bench(bench, line):
    with pytest.raises(RuntimeError):
        run_bench(bench, [line])


def test_empty_input_stops_the_bench(bench):
    with pytest.raises(RuntimeError):
        run_bench(bench, ["# nothing\n"])
