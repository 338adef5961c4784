import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fercal import post_edges, stimulus
from fercal.invmap import NOMINAL, reconstruct
from stage_model import convert

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CLOCK_NS = 1000 / 12
CODE = 2.0**-9
CONVERSIONS = stimulus.edge_values().size

# positions in the edge stimulus
NEGATIVE_END, POSITIVE_OVER, ZERO, NEGATIVE_OVER, POSITIVE_END, BELOW_ZERO = range(8, 14)


def ideal_decisions():
    """Gain-2 stage: the nominal map rebuilds every in-range input within 1/8 LSB."""
    return convert(stimulus.edge_values(), gain=2.0)


def write_decisions(path, decisions, shift_ns=0.0):
    end_ns = stimulus.sample_ns(np.arange(len(decisions))) + 11 * CLOCK_NS + shift_ns
    lines = ["# conversion end_ns d1 .. d12"]
    for n, (end, row) in enumerate(zip(end_ns, decisions)):
        lines.append(f"{n} {end:.3f} " + " ".join(str(d) for d in row))
    path.write_text("\n".join(lines) + "\n")


def residue_mv(n, cycle):
    return 10.0 * n - 3.0 * cycle


def write_residues(path, conversions=CONVERSIONS):
    """wrdata columns of outp, outn, cmpp and cmpn; the residue holds residue_mv(n, cycle) for
    20 ns before each falling edge of clocks 1 to 11 and swings 0.2 V in between."""
    points = [(0.0, 0.0)]
    for n in range(conversions):
        for cycle, instant in enumerate(stimulus.residue_instants_ns(n), start=1):
            level = residue_mv(n, cycle) * 1e-3
            points += [(instant - 19.0, level), (instant + 1.0, level), (instant + 2.0, 0.2)]
    points.append((points[-1][0] + 20.0, 0.2))

    times_s = np.array([t for t, _ in points]) * 1e-9
    difference = np.array([v for _, v in points])
    columns = []
    for wave in (0.55 + difference / 2, 0.55 - difference / 2, 0.5 + difference, 0.5 - difference):
        columns += [times_s, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    write_decisions(tmp_path / "decisions.txt", ideal_decisions())
    write_residues(tmp_path / "residues.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys):
    status = post_edges.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def test_clean_record(run_folder, capsys):
    status, figures, _ = run(capsys)
    assert status == 0
    assert list(figures) == ["in_range_error_lsb", "clip_shortfall_lsb"]
    assert figures["in_range_error_lsb"] < 0.13
    assert figures["clip_shortfall_lsb"] == 0.0

    table = (run_folder / "edges.txt").read_text().splitlines()
    assert len(table) == CONVERSIONS + 1
    fields = table[1 + NEGATIVE_OVER].split()
    assert fields[2:4] == ["0", "0"]
    assert fields[-11:] == [f"{residue_mv(NEGATIVE_OVER, cycle):+.1f}" for cycle in range(1, 12)]


def edge_errors(rebuilt, values):
    return np.abs(post_edges.code_error_lsb(rebuilt, values))


def test_code_error_against_the_ideal_code():
    values = np.array([-1 + 5 * CODE, 0.4 * CODE, 0.6 * CODE])
    rebuilt = values + np.array([0.25, -1.5, 0.0]) * CODE
    assert edge_errors(rebuilt, values) == pytest.approx([0.25, 1.1, 0.4])


@pytest.mark.parametrize("shifts", [
    {NEGATIVE_END: 5.0, ZERO: -3.0}, {NEGATIVE_END: 3.0, ZERO: -5.0},
    {POSITIVE_END: -5.0, BELOW_ZERO: 3.0}, {POSITIVE_END: -3.0, BELOW_ZERO: 5.0},
])
def test_worst_in_range_input(run_folder, capsys, shifts):
    # Decisions of inputs 3 and 5 codes away stand in for the true ones.
    values = stimulus.edge_values()
    decisions = ideal_decisions()
    for n, shift in shifts.items():
        decisions[n] = convert([values[n] + shift * CODE], gain=2.0)[0]
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["in_range_error_lsb"] == pytest.approx(5.0, abs=0.13)
    assert figures["clip_shortfall_lsb"] == 0.0


# codes 973 and 998 are 50 and 25 short of 1023, codes 26 and 51 as far from 0
@pytest.mark.parametrize("high, low, shortfall", [(0.9, -0.95, 50.0), (0.95, -0.9, 51.0)])
def test_fold_back_beyond_full_scale(run_folder, capsys, high, low, shortfall):
    decisions = ideal_decisions()
    decisions[POSITIVE_OVER] = convert([high], gain=2.0)[0]
    decisions[NEGATIVE_OVER] = convert([low], gain=2.0)[0]
    write_decisions(run_folder / "decisions.txt", decisions)
    _, figures, _ = run(capsys)
    assert figures["clip_shortfall_lsb"] == shortfall
    assert figures["in_range_error_lsb"] < 0.13


def test_over_range_rebuilds_beyond_the_end():
    # Twelve decisions 2 rebuild to 1 - 2^-12, which rounds to code 1024 before the clip.
    decisions = ideal_decisions()
    rebuilt = reconstruct(decisions[[POSITIVE_OVER, NEGATIVE_OVER]], NOMINAL)
    assert rebuilt == pytest.approx([1.0 - 2.0**-12, -1.0 + 2.0**-12], abs=1e-12)
    assert post_edges.clip_shortfall([1023, 0], [1.05, -1.05]).tolist() == [0, 0]
    assert post_edges.clip_shortfall([1000, 7], [1.05, -1.05]).tolist() == [23, 7]
    with pytest.raises(ValueError):
        post_edges.clip_shortfall([1023], [1.0])


def test_module_entry_point(run_folder):
    result = subprocess.run([sys.executable, "-m", "fercal.post_edges"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "clip_shortfall_lsb = 0.0000" in result.stdout


def damage(folder, name):
    decisions = ideal_decisions()
    if name == "no_decisions":
        (folder / "decisions.txt").unlink()
    elif name == "short_decisions":
        write_decisions(folder / "decisions.txt", decisions[:-1])
    elif name == "late_decisions":
        write_decisions(folder / "decisions.txt", decisions, shift_ns=1000.0)
    elif name == "garbled_decisions":
        shutil.copy(CASES / "decisions_value.txt", folder / "decisions.txt")
    elif name == "no_residues":
        (folder / "residues.txt").unlink()
    elif name == "short_residues":
        write_residues(folder / "residues.txt", conversions=CONVERSIONS - 1)
    else:
        shutil.copy(CASES / f"{name}.txt", folder / "residues.txt")


@pytest.mark.parametrize("name", [
    "no_folder", "no_decisions", "short_decisions", "late_decisions", "garbled_decisions",
    "no_residues", "short_residues", "common_mode_three_columns", "edges_residues_nan",
    "edges_residues_time_columns",
])
def test_bad_input_prints_no_figure(run_folder, capsys, monkeypatch, name):
    if name == "no_folder":
        monkeypatch.delenv("SIGNOFF_DIR")
    else:
        damage(run_folder, name)
    status, figures, error = run(capsys)
    assert status != 0
    assert figures == {}
    assert error.startswith("post_edges: ")
