"""Stage-level transistor runs: sampler, stage and bias with the phases and decisions forced.

The comparators stay in as the sampler's load with their clock held low, and the sequencer is
replaced by PWL controls that follow rtl/fercal_seq.sv edge for edge, so a frame's decisions are
whatever the caller asks for.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from fercal import stimulus

CLOCK_NS = stimulus.CLOCK_NS
HIGH_NS = CLOCK_NS / 2
EDGE_NS = 0.5
FRAME_START_NS = stimulus.FIRST_SAMPLE_NS - HIGH_NS
BOOST_END_NS = FRAME_START_NS - CLOCK_NS
ENABLE_NS = 10.0
CYCLES = 11
STEP_V = stimulus.HALF_SCALE_V

OTHER_CELLS = ("fercal_sampler", "fercal_comp", "fercal_bias")
CONTROLS = ("a_top", "a_vin", "a_ref", "a_out", "a_fb", "a_sum", "a_hi", "a_mid", "a_lo",
            "b_top", "b_out", "b_fb", "b_sum", "b_hi", "b_mid", "b_lo",
            "rst", "cmp_vin", "cmp_out", "init", "boost", "en")

DECK_HEAD = """\
fercal stage run: sampler, stage and bias with forced phases and decisions
.include {header}
.include {netlist}
{cells}
.include {root}/benches/fercal_supplies.inc
.include {root}/cells/fercal_sampler_wires.spice
.include stage_controls.inc
.include stage_stimulus.inc
rinp inp_src vinp 50
rinn inn_src vinn 50

xsamp avdd 0 vinp vinn vrefp vcmo vrefn vbp sump sumn outp outn cmpp cmpn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out fercal_sampler
xstage avdd 0 sump sumn outp outn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ vbn vcn vcp init en fercal_stage
xwire 0 sump sumn outp outn vbp
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn fercal_sampler_wires
xbias avdd 0 en boost vbp vbn vcn vcp fercal_bias

* comparators as the mux's load, held in reset
vcmpclk cmp_clk 0 0
xchi avdd 0 cmpp cmpn vthh vthl cmp_clk cmp_hi hib fercal_comp
xclo avdd 0 cmpp cmpn vthl vthh cmp_clk cmp_lo lob fercal_comp
{extra}
.save v(outp) v(outn) {saves}
.control
set num_threads=1
option klu
option method=gear
tran 0.5n {stop_ns}n 0 5n
{measures}
linearize v(outp) v(outn)
wrdata residue.txt v(outp) v(outn)
.endc
.end
"""


class Levels:
    """Piecewise-constant control levels, written as PWL edges of EDGE_NS."""

    def __init__(self):
        self.changes = {name: [(0.0, 0)] for name in CONTROLS}

    def set(self, name, time_ns, level):
        changes = self.changes[name]
        if changes[-1][1] == level:
            return
        if time_ns < changes[-1][0] + EDGE_NS:
            raise ValueError(f"{name}: edges at {changes[-1][0]} and {time_ns} ns overlap")
        changes.append((time_ns, level))

    def pwl(self, name, dvdd="dvdd"):
        points = []
        for time_ns, level in self.changes[name]:
            before = 0 if level else 1
            if points:
                points.append(f"{time_ns:.4f}n {{{dvdd}*{before}}}")
            points.append(f"{time_ns + (EDGE_NS if points else 0):.4f}n {{{dvdd}*{level}}}")
        return points


def frame_start_ns(frame):
    return FRAME_START_NS + frame * stimulus.FRAME_NS


def residue_instants_ns(frame):
    return stimulus.residue_instants_ns(frame)


def check_inputs(inputs_x, decisions):
    inputs_x = np.asarray(inputs_x, dtype=float)
    decisions = np.asarray(decisions)
    if inputs_x.ndim != 1 or inputs_x.size == 0 or not np.all(np.isfinite(inputs_x)):
        raise ValueError("need a non-empty list of finite stage inputs")
    if decisions.shape != (inputs_x.size, CYCLES):
        raise ValueError(f"decisions must be {inputs_x.size} x {CYCLES}, got {decisions.shape}")
    if decisions.dtype.kind not in "iu" or np.any((decisions < 0) | (decisions > 2)):
        raise ValueError("decisions must be integers 0, 1 or 2")
    return inputs_x, decisions.astype(int)


def control_levels(decisions, refresh=None):
    """Every control of fercal_seq for the given frames, as rtl/fercal_seq.sv forms them.

    The run starts in power-down, because the bias only starts from an enable edge. refresh[n]
    false leaves the NMOS gates alone in clock 0 of frame n.
    """
    frames = len(decisions)
    refresh = np.ones(frames, bool) if refresh is None else np.asarray(refresh, bool)
    # wake: both sets track the reset output, gates set to VBN, bias boosted
    levels = Levels()
    for name in ("en", "rst", "a_top", "a_out", "a_fb", "b_top", "b_out", "b_fb", "init",
                 "boost"):
        levels.set(name, ENABLE_NS, 1)
    levels.set("boost", BOOST_END_NS, 0)

    for frame in range(frames):
        for cycle in range(CYCLES + 1):
            rise = frame_start_ns(frame) + cycle * CLOCK_NS
            fall = rise + HIGH_NS
            amp_a = cycle % 2 == 1
            amp_b = cycle % 2 == 0 and cycle != 0
            track_a_vin = cycle == 0
            track_a_out = cycle != 0 and cycle % 2 == 0
            track_b_out = cycle % 2 == 1 or cycle == 0

            # sub-DAC and comparator mux, from the rising edge for the whole clock
            decision = decisions[frame, cycle - 1] if cycle else None
            for side, active in (("a", amp_a), ("b", amp_b)):
                for name, value in (("lo", 0), ("mid", 1), ("hi", 2)):
                    levels.set(f"{side}_{name}", rise, int(active and decision == value))
            levels.set("cmp_vin", rise, int(cycle == 0))
            levels.set("cmp_out", rise, int(cycle != 0))

            # high half
            high = {
                "a_top": track_a_vin or track_a_out, "a_vin": track_a_vin,
                "a_ref": track_a_vin, "a_out": track_a_out, "a_fb": track_a_out or amp_a,
                "a_sum": amp_a, "b_top": track_b_out, "b_out": track_b_out,
                "b_fb": track_b_out or amp_b, "b_sum": amp_b,
                "init": track_a_vin and bool(refresh[frame]),
            }
            for name, level in high.items():
                levels.set(name, rise, int(level))
            levels.set("rst", rise, int(not (amp_a or amp_b)))

            # low half: every set switch open, amplifier in reset
            for name in high:
                levels.set(name, fall, 0)
            levels.set("rst", fall, 1)

    return levels


def write_controls(path, levels):
    lines = ["* Generated by fercal/stage_run.py, do not edit"]
    for name in CONTROLS:
        points = levels.pwl(name)
        lines.append(f"v{name} {name}_src 0 pwl(")
        for start in range(0, len(points), 4):
            lines.append("+ " + "  ".join(points[start:start + 4]))
        lines.append("+ )")
        lines.append(f"r{name} {name}_src {name} 50")
    Path(path).write_text("\n".join(lines) + "\n")


def write_deck(folder, root, header, netlist, inputs_x, decisions, refresh=None,
               extra="", saves="", measures=""):
    folder = Path(folder)
    levels = control_levels(decisions, refresh)
    write_controls(folder / "stage_controls.inc", levels)
    stimulus.write_include(folder / "stage_stimulus.inc", inputs_x, bench="stage")
    cells = "\n".join(f".include {Path(root) / 'cells' / (name + '.spice')}"
                      for name in OTHER_CELLS)
    stop_ns = residue_instants_ns(len(inputs_x) - 1)[-1] + 5
    (folder / "stage.sp").write_text(DECK_HEAD.format(
        header=header, netlist=netlist, cells=cells, root=root, extra=extra,
        saves=saves, measures=measures, stop_ns=f"{stop_ns:.1f}"))


def read_record(path):
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 2:
        raise ValueError(f"{path}: expected 4 columns (time, outp, time, outn)")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: record holds NaN or infinity")
    return table[:, 0] * 1e9, table[:, 1] - table[:, 3]


def residues_at(times_ns, residue_v, frames):
    rows = []
    for frame in range(frames):
        instants = residue_instants_ns(frame)
        if instants[-1] > times_ns[-1]:
            raise ValueError(f"record ends before frame {frame} does")
        rows.append(np.interp(instants, times_ns, residue_v))
    return np.array(rows)


def simulate(folder, log_name="stage.log"):
    folder = Path(folder)
    with open(folder / log_name, "w") as log:
        run = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:|run simulation\(s\) aborted)",
                                        text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed, see {folder / log_name}")


def run_stage(folder, header, netlist, inputs_x, decisions, root=None):
    """Differential OUT (V) 1 ns before the end of each amplify phase, frames by cycles 1..11."""
    inputs_x, decisions = check_inputs(inputs_x, decisions)
    root = Path.cwd() if root is None else Path(root)
    write_deck(folder, root, header, netlist, inputs_x, decisions)
    simulate(folder)
    times_ns, residue_v = read_record(Path(folder) / "residue.txt")
    return residues_at(times_ns, residue_v, inputs_x.size)


def ideal_decisions(inputs_x, gain=2.0, threshold_v=0.075):
    """Decisions of an ideal stage: gain 1 in the first cycle, then `gain`, thresholds +-75 mV."""
    inputs_x = np.asarray(inputs_x, dtype=float)
    decisions = np.zeros((inputs_x.size, CYCLES), int)
    for row, x in enumerate(inputs_x):
        value = x * 2 * stimulus.HALF_SCALE_V
        for cycle in range(CYCLES):
            decision = int(value > threshold_v) + int(value > -threshold_v)
            decisions[row, cycle] = decision
            value = (1.0 if cycle == 0 else gain) * value - (decision - 1) * STEP_V
    return decisions
