import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fercal import post_wake
from stage_model import convert

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
END_NS = 1316.667 + 1000.0 * np.arange(6)


def write_decisions(path, codes, end_ns=END_NS):
    """Conversions of an ideal stage at the centres of the given codes."""
    decisions = convert(np.asarray(codes) / 512 - 1, gain=2.0)
    lines = ["# wake, index end_ns d1 .. d12"]
    for n, (end, row) in enumerate(zip(end_ns, decisions)):
        lines.append(f"{n} {end:.3f} " + " ".join(str(d) for d in row))
    path.write_text("\n".join(lines) + "\n")


def write_bias(path):
    """VBP ramps from 0.98 V to 1.00 V over the first 1000 ns, VBN stays at 0.70 V."""
    times_s = np.array([0.0, 1000e-9, 8000e-9])
    vbp = np.array([0.98, 1.00, 1.00])
    vbn = np.full(3, 0.70)
    np.savetxt(path, np.column_stack([times_s, vbp, times_s, vbn]))


# the first input was taken 11.5 clocks before d12 of the first conversion
FIRST_INSTANT_NS = END_NS[0] - 11.5 * 1000 / 12
BIAS_ERROR_MV = (1.00 - (0.98 + 0.02 * FIRST_INSTANT_NS / 1000)) * 1000


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text("release_ns = 100.0\n")
    write_bias(tmp_path / "bias.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys):
    status = post_wake.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("codes, settled_from", [
    ([256, 669, 664, 666, 667, 666], 2),
    ([666, 666, 669, 666, 666, 666], 3),
])
def test_wake_time(run_folder, capsys, codes, settled_from):
    write_decisions(run_folder / "decisions.txt", codes)
    status, out, _ = run(capsys)
    assert status == 0
    lines = out.splitlines()
    assert lines[0] == f"wake_us = {(END_NS[settled_from] - 100.0) / 1000:.4f}"
    assert lines[2] == f"bias_error_mv = {BIAS_ERROR_MV:.3f}"


@pytest.mark.parametrize("first, settled", [(256, 666), (700, 666)])
def test_first_error_has_its_sign(run_folder, capsys, first, settled):
    write_decisions(run_folder / "decisions.txt", [first, settled, settled, settled, settled])
    status, out, _ = run(capsys)
    assert status == 0
    name, value = out.splitlines()[1].split(" = ")
    assert name == "first_error_lsb"
    assert float(value) == pytest.approx(first - settled, abs=0.01)


def test_module_entry_point(run_folder):
    write_decisions(run_folder / "decisions.txt", [256, 669, 664, 666, 667, 666])
    result = subprocess.run([sys.executable, "-m", "fercal.post_wake"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "wake_us = 3.2167"


@pytest.mark.parametrize("name", [
    "no_folder", "no_wake", "wake_two_lines", "wake_not_a_number", "wake_other_name",
    "no_decisions", "two_conversions", "never_settles", "release_after_end",
    "decisions_time_repeat", "no_bias", "bias_odd_columns", "bias_before_instant",
])
def test_bad_input_prints_no_figure(run_folder, capsys, monkeypatch, name):
    write_decisions(run_folder / "decisions.txt", [256, 669, 664, 666, 667, 666])
    if name == "no_folder":
        monkeypatch.delenv("SIGNOFF_DIR")
    elif name == "no_wake":
        (run_folder / "wake.txt").unlink()
    elif name.startswith("wake_"):
        shutil.copy(CASES / f"{name}.txt", run_folder / "wake.txt")
    elif name == "no_decisions":
        (run_folder / "decisions.txt").unlink()
    elif name == "two_conversions":
        write_decisions(run_folder / "decisions.txt", [666, 666])
    elif name == "never_settles":
        write_decisions(run_folder / "decisions.txt", [100, 200, 300, 400, 500, 600])
    elif name == "no_bias":
        (run_folder / "bias.txt").unlink()
    elif name == "bias_odd_columns":
        (run_folder / "bias.txt").write_text("0 0.98 0\n1e-6 1.0 1e-6\n")
    elif name == "bias_before_instant":
        (run_folder / "bias.txt").write_text("0 0.98 0 0.7\n1e-7 1.0 1e-7 0.7\n")
    elif name == "release_after_end":
        (run_folder / "wake.txt").write_text("release_ns = 1400.0\n")
    else:
        shutil.copy(CASES / f"{name}.txt", run_folder / "decisions.txt")

    status, out, error = run(capsys)
    assert status != 0
    assert out == ""
    assert error.startswith("post_wake: ")
