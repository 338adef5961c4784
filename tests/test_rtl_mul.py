"""The generated multiply-add of the correction logic, through Icarus."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODULE = ROOT / "rtl" / "fercal_mul.sv"
GENERATOR = ROOT / "rtl" / "fercal_mul_gen.py"

BENCH = """
`timescale 1ns/1ps
module mul_tb;
    logic signed [15:0] a;
    logic signed [13:0] b;
    logic signed [29:0] c, p;
    int file;
    fercal_mul #(.DROP(DROP)) unit (.a(a), .b(b), .c(c), .p(p));
    initial begin
        file = $fopen("operands.txt", "r");
        while ($fscanf(file, "%d %d %d", a, b, c) == 3) begin
            #1 $display("%0d %0d %0d %0d", a, b, c, p);
        end
        $finish;
    end
endmodule
"""


def simulate(folder, drop, operands):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed for the multiplier test")
    (folder / "mul_tb.sv").write_text(BENCH.replace("DROP(DROP)", f"DROP({drop})"))
    np.savetxt(folder / "operands.txt", operands, fmt="%d")
    build = subprocess.run(["iverilog", "-g2012", "-o", "mul.vvp", "mul_tb.sv", str(MODULE)],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", "mul.vvp"], cwd=folder, capture_output=True, text=True,
                         check=True)
    return np.loadtxt(run.stdout.splitlines()[:-1], dtype=np.int64, ndmin=2)


def random_operands(count, seed):
    generator = np.random.default_rng(seed)
    return np.column_stack([generator.integers(-2**15, 2**15, count),
                            generator.integers(-2**13, 2**13, count),
                            generator.integers(-2**28, 2**28, count)])


def test_generated_file_is_current(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "fercal_mul.sv")], check=True)
    assert (tmp_path / "fercal_mul.sv").read_text() == MODULE.read_text()


@pytest.mark.parametrize("drop, bound", [(8, 2**10), (12, 2**14)])
def test_error_of_the_bits_left_out(tmp_path, drop, bound):
    edges = np.array([[-2**15, -2**13, 0], [2**15 - 1, 2**13 - 1, 0], [-2**15, 2**13 - 1, -1],
                      [16384, 4096, 0], [0, 0, 12345], [-1, -1, 0]])
    operands = np.vstack([edges, random_operands(3000, drop)])
    result = simulate(tmp_path, drop, operands)
    exact = result[:, 0] * result[:, 1] + result[:, 2]
    error = result[:, 3] - exact
    assert np.array_equal(result[:, :3], operands)
    assert np.max(np.abs(error)) < bound
    # a known answer: 0.5 in Q1.15 times 1.0 in Q2.12 is 2^26
    assert abs(result[3, 3] - 2**26) < bound
    # the mean correction leaves no bias worth an eighth of the bound
    assert abs(np.mean(error[len(edges):])) < bound / 8


def test_drop_without_a_tree_does_not_build(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(tmp_path, 10, random_operands(2, 1))
