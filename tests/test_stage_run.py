import numpy as np
import pytest

from fercal import stage_run, stimulus


def level_at(levels, name, time_ns):
    """Control level just after time_ns, from the recorded changes."""
    level = 0
    for change_ns, value in levels.changes[name]:
        if change_ns <= time_ns:
            level = value
    return level


def test_ideal_decisions_of_known_inputs():
    # x = 0.5 is 0.3 V: d1 = 2 leaves 0, and every later residue stays at 0
    assert stage_run.ideal_decisions([0.5]).tolist() == [[2] + [1] * 10]
    # x = -0.95 is -0.57 V: -0.27 V, then -0.24, -0.18, -0.06, -0.12 V
    assert stage_run.ideal_decisions([-0.95])[0, :6].tolist() == [0, 0, 0, 0, 1, 0]
    assert stage_run.ideal_decisions([0.95])[0, :6].tolist() == [2, 2, 2, 2, 1, 2]


def test_controls_follow_the_sequencer():
    decisions = np.array([[0, 1, 2, 0, 1, 2, 0, 1, 2, 0, 1]])
    levels = stage_run.control_levels(decisions)
    start = stage_run.frame_start_ns(0)
    clock = stage_run.CLOCK_NS
    high = lambda cycle: start + cycle * clock + 10
    low = lambda cycle: start + cycle * clock + clock / 2 + 10

    # clock 0: A tracks the input, B the reset output, gates refreshed, amplifier in reset
    for name in ("a_top", "a_vin", "a_ref", "b_top", "b_out", "b_fb", "init", "rst"):
        assert level_at(levels, name, high(0)) == 1, name
    for name in ("a_sum", "b_sum", "a_out", "boost"):
        assert level_at(levels, name, high(0)) == 0, name

    # clock 1: A amplifies with d1 = 0, B tracks; clock 2: B amplifies with d2 = 1
    assert level_at(levels, "a_sum", high(1)) == 1 and level_at(levels, "rst", high(1)) == 0
    assert level_at(levels, "a_lo", high(1)) == 1 and level_at(levels, "a_mid", high(1)) == 0
    assert level_at(levels, "b_top", high(1)) == 1 and level_at(levels, "b_sum", high(1)) == 0
    assert level_at(levels, "b_sum", high(2)) == 1 and level_at(levels, "b_mid", high(2)) == 1
    assert level_at(levels, "a_top", high(2)) == 1 and level_at(levels, "a_sum", high(2)) == 0
    assert level_at(levels, "a_hi", high(3)) == 1

    # low halves: every set switch open, reset on; the sub-DAC holds through the clock
    for name in ("a_sum", "a_fb", "b_top", "init"):
        assert level_at(levels, name, low(1)) == 0, name
    assert level_at(levels, "rst", low(1)) == 1
    assert level_at(levels, "a_lo", low(1)) == 1
    assert level_at(levels, "cmp_out", high(1)) == 1 and level_at(levels, "cmp_vin", high(1)) == 0

    # wake: enabled and boosted before the first frame, boost off one clock ahead of it
    assert level_at(levels, "en", 0) == 0
    assert level_at(levels, "en", 20) == 1 and level_at(levels, "boost", 20) == 1
    assert level_at(levels, "boost", start - 10) == 0


def test_refresh_can_be_left_out():
    levels = stage_run.control_levels(np.ones((2, 11), int), refresh=[True, False])
    second = stage_run.frame_start_ns(1) + 10
    assert level_at(levels, "init", second) == 0
    assert level_at(levels, "a_vin", second) == 1


def test_pwl_edges_take_half_a_nanosecond():
    levels = stage_run.Levels()
    levels.set("en", 10.0, 1)
    levels.set("en", 50.0, 0)
    assert levels.pwl("en") == ["0.0000n {dvdd*0}", "10.0000n {dvdd*0}", "10.5000n {dvdd*1}",
                                "50.0000n {dvdd*1}", "50.5000n {dvdd*0}"]
    with pytest.raises(ValueError):
        levels.set("en", 50.2, 1)


@pytest.mark.parametrize("inputs, decisions", [
    ([], np.ones((0, 11), int)),
    ([0.1, np.nan], np.ones((2, 11), int)),
    ([0.1], np.ones((1, 10), int)),
    ([0.1], np.full((1, 11), 3)),
    ([0.1], np.ones((1, 11))),
])
def test_bad_frames_fail(inputs, decisions):
    with pytest.raises(ValueError):
        stage_run.check_inputs(inputs, decisions)


def test_residues_at_the_end_of_each_amplify_phase():
    # the residue is cycle/100 V through each clock of frame 0, ramping between
    times = [0.0]
    values = [0.0]
    for cycle, instant in enumerate(stimulus.residue_instants_ns(0), start=1):
        times += [instant - 20, instant + 1]
        values += [cycle / 100, cycle / 100]
    residues = stage_run.residues_at(np.array(times), np.array(values), 1)
    assert residues[0] == pytest.approx(np.arange(1, 12) / 100)
    with pytest.raises(ValueError):
        stage_run.residues_at(np.array(times), np.array(values), 2)


def test_record_needs_four_finite_columns(tmp_path):
    path = tmp_path / "residue.txt"
    path.write_text("0 0.5 0\n1e-9 0.5 0\n")
    with pytest.raises(ValueError):
        stage_run.read_record(path)
    path.write_text("0 0.5 0 0.4\n1e-9 nan 1e-9 0.4\n")
    with pytest.raises(ValueError):
        stage_run.read_record(path)
