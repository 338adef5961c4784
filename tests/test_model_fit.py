import numpy as np
import pytest

from fercal import model_fit, model_params
from fercal.model_fit import (FULL_SCALE_V, RESIDUE_CYCLES, chain, cycle_set, fit_points,
                              fit_tables, ideal_stage, residue_points, sampled_noise, sweep,
                              synthetic_stage)


def synthetic_run(inputs_x, decisions):
    residues = np.zeros(decisions.shape)
    v = np.asarray(inputs_x) * FULL_SCALE_V
    for k in range(RESIDUE_CYCLES):
        v = synthetic_stage(cycle_set(k), decisions[:, k], v)
        residues[:, k] = v
    return residues


def test_ideal_chain_of_a_known_input():
    decisions, residues = chain([0.5], ideal_stage)
    # 0.3 V: hi, residue 0; then mid forever
    assert decisions[0].tolist() == [2] + [1] * 10
    assert np.allclose(residues, 0.0)
    decisions, residues = chain([-0.25], ideal_stage)
    assert decisions[0, :2].tolist() == [0, 2]
    assert residues[0, :2] == pytest.approx([0.15, 0.0])


def test_cycle_sets_alternate():
    assert [cycle_set(k) for k in range(5)] == ["first", "b", "a", "b", "a"]


def test_sweep_sees_every_decision_in_every_set():
    inputs_x, decisions = sweep()
    points = fit_points(inputs_x, decisions, synthetic_run(inputs_x, decisions))
    for name in ("first", "a", "b"):
        assert set(points[name][1].tolist()) == {0, 1, 2}
    # most cycles of a stage 2% under the gain of the prediction stay in the swing
    assert sum(points[name][0].size for name in points) > 0.75 * 4 * RESIDUE_CYCLES


def test_tables_reproduce_a_stage_with_a_cubic():
    inputs_x, decisions = sweep()
    tables, error_v = fit_tables(fit_points(inputs_x, decisions,
                                            synthetic_run(inputs_x, decisions)))
    assert error_v < 1e-5
    for key in (("a", 2), ("b", 0), ("first", 1), ("first", 2)):
        table = tables[key]
        x = np.linspace(table.start, table.start + table.step * (table.values.size - 1), 7)
        assert table(x) == pytest.approx(synthetic_stage(key[0], key[1], x), abs=2e-5)


def test_tables_keep_the_sign_of_a_gain_error():
    inputs_x, decisions = sweep()

    def stage(set_name, d, x):
        return synthetic_stage(set_name, d, x, gain_error=0.0 if set_name == "a" else 0.04)

    residues = np.zeros(decisions.shape)
    v = inputs_x * FULL_SCALE_V
    for k in range(RESIDUE_CYCLES):
        v = stage(cycle_set(k), decisions[:, k], v)
        residues[:, k] = v
    tables, _ = fit_tables(fit_points(inputs_x, decisions, residues))
    x = 0.1
    assert tables[("a", 1)](x) == pytest.approx(stage("a", 1, x), abs=2e-5)
    assert tables[("b", 1)](x) == pytest.approx(stage("b", 1, x), abs=2e-5)
    assert tables[("b", 1)](x) < tables[("a", 1)](x)


def test_table_error_is_reported_not_hidden():
    x = np.linspace(-0.1, 0.1, 40)
    wiggle = 1e-3 * np.sign(np.sin(400 * x))
    _, error_v = fit_tables({name: (np.tile(x, 3), np.repeat([0, 1, 2], 40),
                                    np.tile(2 * x + wiggle, 3)) for name in ("first", "a", "b")})
    assert 3e-4 < error_v < 1.1e-3


def test_overdriven_cycles_are_dropped():
    inputs_x = np.array([0.5])
    decisions = np.ones((1, RESIDUE_CYCLES), int)
    residues = np.full((1, RESIDUE_CYCLES), 0.1)
    residues[0, 3] = 0.5
    points = residue_points(inputs_x, decisions, residues)
    assert sum(points[name][0].size for name in points) == 3


@pytest.mark.parametrize("residues", [np.zeros((2, RESIDUE_CYCLES)), np.full((1, 11), np.nan)])
def test_garbled_runs_fail(residues):
    with pytest.raises(ValueError):
        residue_points([0.1], np.ones((1, RESIDUE_CYCLES), int), residues)


def test_too_few_points_fail():
    x = np.linspace(-0.1, 0.1, 12)
    d = np.array([0, 1, 2] * 4)
    points = {name: (x, d, 2 * x) for name in ("first", "a", "b")}
    fit_tables(points)
    with pytest.raises(ValueError):
        fit_tables(dict(points, b=(x, np.where(d == 0, 1, d), 2 * x)))
    with pytest.raises(ValueError):
        fit_tables({name: (x[:4], d[:4], 2 * x[:4]) for name in ("first", "a", "b")})


def test_sampled_noise_at_room_temperature():
    # 2 pF per side on the top plate, read through 1 pF: sqrt(4 kT / 1 pF) differential
    sample, cycle = sampled_noise(300.0, 1e-12, 0.0, 0.0)
    assert sample == pytest.approx(128.7e-6, rel=1e-3)
    assert cycle == pytest.approx(sample / 2, rel=1e-9)
    _, cycle = sampled_noise(300.0, 1e-12, 0.5e-12, 100e-6)
    assert cycle == pytest.approx(np.sqrt(64.36e-6**2 + 64.36e-6**2 + 100e-6**2), rel=1e-3)


def test_parameter_file_round_trip(tmp_path):
    parameters, _ = model_fit.synthetic_parameters()
    path = tmp_path / "model.params"
    model_params.write(path, parameters, "test")
    again = model_params.read(path)
    assert again.scalars == pytest.approx(parameters.scalars, rel=1e-8)
    x = np.linspace(-0.2, 0.2, 5)
    assert again.residue("b", 1, x) == pytest.approx(parameters.residue("b", 1, x), abs=1e-7)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cycle_noise_v", "cycle_noise"),
    lambda text: text.replace("residue_a_d1_points = 129", "residue_a_d1_points = 130"),
    lambda text: "\n".join(line for line in text.splitlines()
                           if not line.startswith("threshold_hi_v")),
    lambda text: text.replace("temperature_k = 300.15", "temperature_k = hot"),
])
def test_garbled_parameter_files_fail(tmp_path, edit):
    parameters, _ = model_fit.synthetic_parameters()
    path = tmp_path / "model.params"
    model_params.write(path, parameters, "test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        model_params.read(path)
