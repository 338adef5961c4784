import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fercal import post_convert, stimulus
from fercal.invmap import LSB, Coefficients, reconstruct
from stage_model import convert

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STAGE = {"gain": 1.92, "compression": 0.03, "even": 0.002, "offset": 0.01,
         "first_offsets": (0.03, -0.02), "later_offsets": (-0.04, 0.05)}
CLOCK_NS = 1000 / 12

# residue common mode at the end of chosen amplify phases: (conversion, clock) -> volts
COMMON_MODE_STEPS = {(7, 1): 0.006, (7, 11): -0.004, (12, 2): -0.005, (12, 10): 0.002}
SHIFTED_CONVERSION = 20
SHIFT_V = 0.008


def stage_decisions():
    return convert(stimulus.convert_values(), **STAGE)


def write_decisions(path, decisions, shift_ns=0.0):
    end_ns = stimulus.sample_ns(np.arange(len(decisions))) + 11 * CLOCK_NS + shift_ns
    lines = ["# index end_ns d1 .. d12"]
    for n, (end, row) in enumerate(zip(end_ns, decisions)):
        lines.append(f"{n} {end:.3f} " + " ".join(str(d) for d in row))
    path.write_text("\n".join(lines) + "\n")


def write_common_mode(path, conversions=30):
    """wrdata columns of a residue whose common mode is 0.55 V except the steps above.

    It also jumps at every rising edge and dips after every falling edge, so sampling on the
    wrong edge or on the wrong side of the right one gives a different spread.
    """
    points = [(0.0, 0.55)]
    for n in range(conversions):
        for clock in range(12):
            falling = stimulus.sample_ns(n) + clock * CLOCK_NS
            rising = falling - CLOCK_NS / 2
            level = 0.55 + COMMON_MODE_STEPS.get((n, clock), 0.0)
            level += SHIFT_V if n == SHIFTED_CONVERSION and clock > 0 else 0.0
            points += [(rising - 1.0, 0.52), (rising, 0.59), (rising + 1.0, level),
                       (falling - 0.5, level), (falling + 0.5, 0.52)]
    points.append((points[-1][0] + 20.0, 0.52))

    times_s = np.array([t for t, _ in points]) * 1e-9
    common = np.array([v for _, v in points])
    difference = 0.2 * np.sin(np.arange(common.size))
    table = np.column_stack([times_s, common + difference / 2, times_s, common - difference / 2])
    np.savetxt(path, table, fmt="%.12e")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    write_decisions(tmp_path / "decisions.txt", stage_decisions())
    write_common_mode(tmp_path / "common_mode.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys):
    status = post_convert.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def read_coefficients(path):
    sets = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, *values = line.split()
            sets[name] = Coefficients.from_array([float(v) for v in values])
    return sets


def test_clean_record(run_folder, capsys):
    status, figures, _ = run(capsys)
    assert status == 0
    assert list(figures) == ["staircase_error_lsb", "sine_error_lsb", "cm_spread_mv",
                             "in_range_error_lsb", "clip_shortfall_lsb"]
    assert figures["cm_spread_mv"] == pytest.approx(10.0, abs=1e-3)

    # each figure from the coefficients trained on its own levels
    sets = read_coefficients(run_folder / "coefficients.txt")
    assert sets["even_levels"].alpha1 == pytest.approx(1 / 1.92, abs=0.003)
    assert sets["all_levels"].beta == pytest.approx(0.5, abs=0.001)
    decisions = stage_decisions()
    values = stimulus.convert_values()
    odd = np.abs(reconstruct(decisions[1:16:2], sets["even_levels"]) - values[1:16:2]) / LSB
    sine = np.abs(reconstruct(decisions[16:24], sets["all_levels"]) - values[16:24]) / LSB
    assert figures["staircase_error_lsb"] == pytest.approx(odd.max(), abs=1e-4)
    assert figures["sine_error_lsb"] == pytest.approx(sine.max(), abs=1e-4)
    assert figures["staircase_error_lsb"] < 0.5
    assert figures["sine_error_lsb"] < 0.5


@pytest.mark.parametrize("changes", [
    {(3, 0): +1, (11, 1): +1},
    {(3, 1): +1, (11, 0): -1},
])
def test_worst_held_out_level(run_folder, capsys, changes):
    # A wrong d1 moves a level by beta (256 LSB) and a wrong d2 by about half that.
    decisions = stage_decisions()
    for (level, cycle), change in changes.items():
        decisions[level, cycle] += change
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["staircase_error_lsb"] == pytest.approx(256.0, abs=1.0)


@pytest.mark.parametrize("sample, change", [(1, -1), (5, +1)])
def test_worst_sine_sample(run_folder, capsys, sample, change):
    decisions = stage_decisions()
    decisions[16 + sample, 0] += change
    decisions[16 + 6 - sample, 1] -= change
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["sine_error_lsb"] == pytest.approx(256.0, abs=1.0)


def test_module_entry_point(run_folder):
    result = subprocess.run([sys.executable, "-m", "fercal.post_convert"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "cm_spread_mv = 10.000" in result.stdout


def damage(folder, name):
    decisions = stage_decisions()
    if name == "no_folder":
        return "unset"
    if name == "no_decisions":
        (folder / "decisions.txt").unlink()
    elif name == "short_decisions":
        write_decisions(folder / "decisions.txt", decisions[:29])
    elif name == "late_decisions":
        write_decisions(folder / "decisions.txt", decisions, shift_ns=1000.0)
    elif name == "garbled_decisions":
        shutil.copy(CASES / "decisions_value.txt", folder / "decisions.txt")
    elif name == "no_common_mode":
        (folder / "common_mode.txt").unlink()
    elif name == "short_common_mode":
        write_common_mode(folder / "common_mode.txt", conversions=29)
    else:
        shutil.copy(CASES / f"{name}.txt", folder / "common_mode.txt")
    return None


@pytest.mark.parametrize("name", [
    "no_folder", "no_decisions", "short_decisions", "late_decisions", "garbled_decisions",
    "no_common_mode", "short_common_mode", "common_mode_three_columns", "common_mode_nan",
    "common_mode_time_columns", "common_mode_header",
])
def test_bad_input_prints_no_figure(run_folder, capsys, monkeypatch, name):
    if damage(run_folder, name) == "unset":
        monkeypatch.delenv("SIGNOFF_DIR")
    status, figures, error = run(capsys)
    assert status != 0
    assert figures == {}
    assert error.startswith("post_convert: ")


# inputs near the ends, near zero and beyond full scale
CODE = 2.0**-9
# positions of the edge inputs in the convert stimulus
NEGATIVE_END, POSITIVE_OVER, ZERO, NEGATIVE_OVER, POSITIVE_END, BELOW_ZERO = range(24, 30)


def test_edges_of_a_clean_record(run_folder, capsys):
    status, figures, _ = run(capsys)
    assert status == 0
    assert figures["in_range_error_lsb"] < 0.5
    assert figures["clip_shortfall_lsb"] == 0.0

    # even staircase levels, then the six edge inputs
    table = (run_folder / "edges.txt").read_text().splitlines()
    assert len(table) == 8 + 6 + 1
    fields = table[1 + 8 + NEGATIVE_OVER - 24].split()
    assert fields[0] == str(NEGATIVE_OVER)
    assert fields[2:4] == ["0", "0"]
    assert len(fields) == 5 + 12 + 1 + 11


def test_code_error_against_the_ideal_code():
    values = np.array([-1 + 5 * CODE, 0.4 * CODE, 0.6 * CODE])
    rebuilt = values + np.array([0.25, -1.5, 0.0]) * CODE
    errors = np.abs(post_convert.code_error_lsb(rebuilt, values))
    assert errors == pytest.approx([0.25, 1.1, 0.4])


def test_clip_shortfall_takes_over_range_inputs_only():
    assert post_convert.clip_shortfall([1000, 3], [1.05, -1.05]).tolist() == [23, 3]
    with pytest.raises(ValueError):
        post_convert.clip_shortfall([1000], [0.99])


@pytest.mark.parametrize("shifts", [
    {NEGATIVE_END: 5.0, ZERO: -3.0}, {NEGATIVE_END: 3.0, ZERO: -5.0},
    {POSITIVE_END: -5.0, BELOW_ZERO: 3.0}, {POSITIVE_END: -3.0, BELOW_ZERO: 5.0},
])
def test_worst_in_range_input(run_folder, capsys, shifts):
    # Decisions of inputs 3 and 5 codes away stand in for the true ones.
    values = stimulus.convert_values()
    decisions = stage_decisions()
    for n, shift in shifts.items():
        decisions[n] = convert([values[n] + shift * CODE], **STAGE)[0]
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["in_range_error_lsb"] == pytest.approx(5.0, abs=0.5)
    assert figures["clip_shortfall_lsb"] == 0.0


# codes 973 and 998 are 50 and 25 short of 1023, codes 26 and 51 as far from 0
@pytest.mark.parametrize("high, low, shortfall", [(0.9, -0.95, 50.0), (0.95, -0.9, 51.0)])
def test_fold_back_beyond_full_scale(run_folder, capsys, high, low, shortfall):
    decisions = stage_decisions()
    decisions[POSITIVE_OVER] = convert([high], **STAGE)[0]
    decisions[NEGATIVE_OVER] = convert([low], **STAGE)[0]
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["clip_shortfall_lsb"] == pytest.approx(shortfall, abs=1.0)
