import numpy as np
import pytest

from fercal import model_fit, model_params, model_sim
from fercal.agreement_bench import residue_rms_v
from fercal.model_fit import chain, synthetic_stage

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def quiet(parameters):
    return model_fit.quiet_parameters(parameters.tables, parameters.scalars["temperature_k"])


@pytest.fixture(scope="module")
def parameters():
    return model_fit.synthetic_parameters()[0]


def test_forced_model_follows_its_tables(tmp_path, parameters):
    path = tmp_path / "quiet.params"
    model_params.write(path, quiet(parameters), "test")
    levels = np.linspace(-0.9375, 0.9375, 16)
    decisions, _ = chain(levels, synthetic_stage)
    model_decisions, residues = model_sim.run(tmp_path / "run", ROOT, path, levels,
                                              forced=decisions)
    assert (model_decisions[:, :11] == decisions).all()

    # each cycle against the synthetic stage from the model's own previous residue
    inputs = np.column_stack([levels * 0.6, residues[:, :-1]])
    expected = np.column_stack([synthetic_stage(model_fit.cycle_set(k), decisions[:, k],
                                                inputs[:, k]) for k in range(11)])
    assert residue_rms_v(residues, expected) < 1e-5


def test_stage_inputs_replace_the_samples(tmp_path, parameters):
    path = tmp_path / "quiet.params"
    model_params.write(path, quiet(parameters), "test")
    levels = np.array([0.1, -0.2])
    decisions = np.ones((2, 11), int)
    stage_inputs = np.tile(np.linspace(-0.1, 0.1, 10), (2, 1))
    _, residues = model_sim.run(tmp_path / "run", ROOT, path, levels, forced=decisions,
                                stage_inputs=stage_inputs)
    expected = [synthetic_stage(model_fit.cycle_set(k), 1, stage_inputs[:, k - 1])
                for k in range(1, 11)]
    assert residues[:, 1:] == pytest.approx(np.column_stack(expected), abs=3e-5)
    assert residues[:, 0] == pytest.approx(synthetic_stage("first", 1, levels * 0.6), abs=3e-5)


def test_comparators_give_the_chain_decisions(tmp_path, parameters):
    path = tmp_path / "quiet.params"
    model_params.write(path, quiet(parameters), "test")
    levels = np.array([-0.9, -0.3, 0.05, 0.4, 0.8])
    decisions, _ = model_sim.run(tmp_path / "run", ROOT, path, levels)
    expected, _ = chain(levels, parameters.residue)
    assert (decisions[:, :11] == expected).all()


def test_noise_moves_residues_by_its_estimate(tmp_path, parameters):
    path = tmp_path / "noisy.params"
    scalars = dict(quiet(parameters).scalars, cycle_noise_v=1e-3)
    model_params.write(path, model_params.Parameters(scalars, parameters.tables), "test")
    levels = np.full(64, 0.5)
    decisions = np.ones((64, 11), int)
    decisions[:, 0] = 2
    _, residues = model_sim.run(tmp_path / "run", ROOT, path, levels, forced=decisions)
    # first residue of x = 0.5 with d1 = 2 is zero, plus one draw of cycle noise
    assert np.std(residues[:, 0]) == pytest.approx(1e-3, rel=0.3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises((RuntimeError, OSError)):
        model_sim.run(tmp_path / "run", ROOT, tmp_path / "none.params", np.array([0.1]))


def test_residue_rms_rejects_mismatched_records():
    with pytest.raises(ValueError):
        residue_rms_v(np.zeros((2, 11)), np.zeros((3, 11)))
    with pytest.raises(ValueError):
        residue_rms_v(np.full((2, 11), np.nan), np.zeros((2, 11)))
    assert residue_rms_v(np.full((2, 11), 1e-3), np.zeros((2, 11))) == pytest.approx(1e-3)
