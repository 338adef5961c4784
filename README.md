# fercal

fercal is a 10-bit, 1 MS/s cyclic ADC for SKY130, made for the duty-cycled sensor channels of a
motor-drive controller. It wakes from power-down, converts, and sleeps again. One 1.5-bit residue
stage is used for every one of the 12 decisions of a conversion. Its residue amplifier is a
pseudo-differential cascode inverter with low and signal-dependent gain, and the stage's nonlinear
transfer is undone in the code domain by a third-order inverse map whose coefficients are trained
by LMS (Background ADC Calibration in Digital Domain, Section II).

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1. It runs from
1.62 to 1.98 V and -40 to 105 C with a 1.2 Vpp differential full scale. The sequencer is
synthesisable SystemVerilog and runs inside ngspice through d_cosim under Icarus.

## Block diagram

```
 VINP,VINN ──► fercal_sampler ◄── VREFP VCMO VREFN              rtl/fercal_seq (DVDD, always on)
               TG switches, drivers                            ┌──────────────────────────────┐
               set A ◄──► fercal_stage ◄──► set B              │ 12-clock frame, A/B sets,    │
                          amp, CMFB, caps ── OUTP,OUTN ──┐     │ pd synchroniser, wake count, │
               comparator mux ◄──────────────────────────┘     │ raw decisions d1..d12        │
 VTHH,VTHL ──► fercal_comp hi, lo ── cmp_hi, cmp_lo ──────────►│                              │
 fercal_bias ── VBP VBN VCN VCP (en, boost, start-up) ◄── ctl ─┴──────────────────────────────┘
```

## How it works

A conversion takes 12 cycles of the 12 MHz clock. In clock 0 set A samples the input on Cs and
VREFP on Cf, against VBP on its top plates, and the comparators decide d1 on the input. In every
later clock one set amplifies while the other samples the output: A in odd clocks, B in even ones.
The amplifying set's Cs goes to the sub-DAC level that the last decision chose, its Cf closes the
loop from OUT to the summing node, and the comparators decide the next bit at the falling edge. The
first cycle has a gain of 1 and every later one a gain of 2, so the residue stays within +-0.30 V
differential. Between amplify phases the summing nodes are reset to VBP and the outputs to VCMO.
In clock 0 set B tracks the output in reset, so it holds nothing of the last conversion when its
bottom plates meet OUT in clock 1 (see the note on the first cycle's memory).

Every switched node sits where one device of its transmission gate conducts at every corner:
inputs at 0.10 to 0.70 V, outputs and sub-DAC at 0.40 to 0.70 V, and the summing node on the PMOS
gate of the amplifier at VBP. The NMOS gate of the amplifier is AC-coupled to the summing node by
0.5 pF, so it adds its transconductance to the PMOS's. It is set to VBN at wake and again in the
high half of every clock 0, while the amplifier is held in reset, and in between the CMFB
capacitors move it with the output common mode.

On the falling edge only the tracking set's top plates open, which takes the sample. The bottom
plates, the amplifying set and the comparator input stay connected until the comparators have
decided (about 15 ns later), and then the reset starts.

| Port | Direction | Use |
|---|---|---|
| AVDD, VSS | supply | analog supply 1.62 to 1.98 V, ground |
| VINP, VINN | in | input, 1.2 Vpp differential about 0.40 V |
| VREFP, VCMO, VREFN | in | references 0.70, 0.55 and 0.40 V |
| VTHH, VTHL | in | comparator thresholds 0.5875 and 0.5125 V |
| ctl (19 lines), cmp_clk, init, boost, en | in | phase controls from the sequencer, DVDD levels |
| cmp_hi, cmp_lo | out | comparator latches, AVDD levels |

The sequencer (rtl/fercal_seq.sv) runs on the always-on supply DVDD. After pd is released it
synchronises the request with two flops, boosts the bias and holds the amplifier in reset for a
wake count of clocks (a register, 3 by default), and then runs 12-clock frames until pd is asserted
again. It registers the comparator latches on the rising edge and gives out the raw decisions
d1 to d12 of every frame.

The correction filter (rtl/fercal_filter.sv) runs the inverse map from d12 back to d1, two steps
a clock on six multiply-adds, and gives the calibrated code six clocks after d12. In test mode
the converter streams its raw decisions on dout[1:0], takes one reference code per frame on sdi,
and an LMS engine on the filter's datapath trains alpha1 to gamma with the same algorithm as
fercal/lms.py, on every third conversion. The coefficients, the LMS step and the wake count are
registers on a serial port, reset only at power-on (doc/logic.md).

## Layout

The residue stage (amplifier, CMFB, clamps and the 32-unit capacitor array) is drawn by one Magic
Tcl script from the kit's device generators, with the matched halves interleaved and the array in
a common centroid inside a ring of dummies (doc/layout.md). The sign-off checks it for DRC and LVS
and simulates its extracted netlist (capacitance only), on its own in signoff/fercal_stage.toml
and inside the whole converter in signoff/fercal.toml. The top plates of the two capacitor sets
are routed between grounded shields, because their coupling made the first cycle remember the
previous conversion. The sampler, the comparators and the bias are not drawn yet, and the
converter carries estimated wire loads for the sampler (cells/fercal_sampler_wires.spice).

![fercal_stage layout](doc/fercal_stage_layout.png)

## Results

Every row is judged by `signoff run` at the typical, slow_cold and fast_hot corners. The full table
of every row at every corner, with its source (model, schematic or extracted), is in
doc/datasheet.md, which `make datasheet` writes from the values of a sign-off run and which names
that run. Every row of signoff/fercal.toml simulates the extracted stage with the schematic
sampler, comparators and bias and the sampler's estimated wire loads; the loop bench alone
rebuilds the stage from its schematic parts, so that it can probe inside it.

The table gives every row of signoff/fercal.toml at every corner from .ci/run on a clean clone of commit c22566e (the worst
value where a row runs more than once at a corner, for instance over mismatch samples). A figure
that misses its limit is listed in `signoff/pending`.

| Row | Limit | Unit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|---|
| Residual of a third-order fit of the residue transfer, referred to the stage input (extracted stage) (residue_fit) | at most 0.3 | LSB | 0.0474 | 0.0719 | 0.2902 | configured |
| From power-down release to the first raw code, nominal weights, within 2 LSB of its settled value (wake_time); figure at x = +0.5, and at x = -0.5 in wake_time_negative_input. Near full scale the wake fails at fast_hot: the first code misses its settled value by more than 2 LSB, and the first valid code comes one conversion later, past 2 us | at most 2 | us | 1.417 | 1.417 | 1.417 | schematic |
| Comparator offset sigma, untrimmed (schematic mismatch) (comparator_offset) | at most 20 | mV | 8.27 |  |  | schematic |
| Residue amplifier loop phase margin in the amplify phase (amp_phase_margin) | at least 50 | deg | 92.42 | 92.72 | 93.11 | schematic |
| CMFB loop phase margin in the amplify phase (cmfb_phase_margin) | at least 50 | deg | 94.91 | 97.96 | 94.6 | schematic |
| SNDR after calibration at 1 MS/s, -1 dBFS near Nyquist (model, coefficients trained at the corner) (sndr) | at least 56 | dB | 54.33 | 55.32 | 52.73 | model |
| Analog power at 1 MS/s (analog_power) | at most 0.8 | mW | 0.7597 |  |  | schematic |
| Analog power-down current (powerdown_current) | at most 2 | uA |  |  | 0.09486 | schematic |
| SNDR after calibration, stretch goal (sndr_stretch (stretch)) | at least 59 | dB | 54.33 | 55.32 | 52.73 | model |
| Wake to first valid code, stretch goal (wake_time_stretch (stretch)); figure at x = +0.5 | at most 1.5 | us | 1.417 | 1.417 | 1.417 | schematic |
| Leakage of the always-on logic that retains the coefficients, reported and not bound (retention_leakage (stretch)) | reported | nW |  |  |  | none |
| Sine samples converted by the whole circuit, coefficients trained on the staircase (convert_typ) | at most 1 | LSB | 0.0912 |  |  | schematic |
| Staircase levels converted by the whole circuit, held out of the training (convert_corners) | at most 1 | LSB | 0.1231 | 0.1737 | 0.7005 | schematic |
| Bias reference within 1% of its final value after power-down release from the zero-current state (bias_startup) | at most 0.5 | us | 0.2128 | 0.3117 | 0.1612 | schematic |
| Model residue against transistors over the staircase cycles (model_agreement) | at most 2 | mV | 0.2081 | 0.1752 | 3.284 | model |
| Failures of the self-checking bench around the model (logic_bench) | at most 0 |  | 0 |  |  | configured |
| Outputs unknown after reset in Icarus (logic_reset) | at most 0 |  | 0 |  |  | configured |
| Routing violations after the stock OpenROAD flow (logic_route) | at most 0 |  |  |  |  | none |
| Setup slack at the slow corner, 5% derate (logic_setup_slow) | at least 0 | ns |  |  |  | none |
| Hold slack at the slow corner, 5% derate (logic_hold_slow) | at least 0 | ns |  |  |  | none |
| Setup slack at the fast corner, 5% derate (logic_setup_fast) | at least 0 | ns |  |  |  | none |
| Hold slack at the fast corner, 5% derate (logic_hold_fast) | at least 0 | ns |  |  |  | none |
| Residual of one cubic fitted jointly to the first cycle and both sets, referred to the stage input, as the correction filter has it (extracted stage once it is in the converter) (residue_joint_fit) | at most 0.3 | LSB | 0.0499 | 0.0937 | 0.1746 | configured |
| SNDR estimated from quantization, the budgeted 0.20 mV of other thermal noise and the kT/C of the NMOS-gate refresh referred to the input (an estimate from kT/C, not a noise simulation); 1 dB above the specification's 56 dB (refresh_sndr_estimate) | at least 57 | dB | 54.94 | 55.75 | 54.01 | configured |
| Worst error against the ideal code of the inputs near both ends of the range (codes 1 and 1022), near zero (codes 510 and 513) and of the training levels, with coefficients trained by the bench on the even staircase levels (edge_error) | at most 1 | LSB | 3.562 | 1.359 | 1.889 | schematic |
| Codes by which an input 5% beyond full scale (x = -1.05 and +1.05) falls short of its end code, 0 or 1023, after the clip of the calibrated code (edge_clipping) | at most 0 | LSB | 0 | 0 | 0 | schematic |
| Worst on-resistance of each sampler switch over its own signal range (switch_resistance) | at most 1.5 | kOhm | 0.3229 | 1.02 | 0.428 | schematic |
| Margin of the hi and lo thresholds at the input common mode to the first cycle's redundancy window, 0 to 300 mV (schematic mismatch) (first_cycle_threshold_margin) | at least 15 | mV | 49.27 | 30.81 | 47.8 | schematic |
| Gain of capacitor set A against set B, referred to the 0.3 V stage input full scale, 30 mismatch samples (set_gain_match) | at most 0.2 | LSB | 0.09111 | 0.1385 |  | schematic |
| From power-down release to the first raw code within 2 LSB of its settled value, at an input of the other sign (x = -0.5) (wake_time_negative_input) | at most 2 | us | 1.417 | 1.417 | 1.417 | schematic |
| Analog power-down current with AVDD 1.98 V and DVDD 1.62 V (powerdown_current_split) | at most 2 | uA |  |  | 0.09486 | schematic |
| Model residue against transistors over the staircase cycles at typical (model_agreement_typ) | at most 2 | mV | 0.2081 |  |  | model |

The source column is the sign-off's label of the netlist: "model" is the real-number model,
"configured" a command bench on the extracted stage, and "schematic" a plain deck whose sampler,
comparators and bias are schematic, with the stage extracted in the whole-circuit and power-down
decks and schematic in the comparator, bias, switch, loop and capacitor-match decks.

The residue fit at fast_hot comes from the stage-level run, whose forced decisions leave a few
late cycles overdriven, and the first cycle of the next frame carries some of that (0.290 LSB
against 0.057 in the whole-circuit bench of b464cf5). The edge error misses at the conversion after
an input 5% beyond full scale: that frame drives the outputs to the rails, and its common mode
reaches VBP and upsets the next frame (see the note on the overdriven frame's memory). The
refresh of the NMOS gates in every clock 0 adds 0.48 to 0.64 mV rms at the input, an estimate
from kT/C (doc/notes/refresh-noise.md), and this is what keeps the SNDR under 56 dB. The
logic's OpenROAD flow and its bench are built (`make flow`), but the bench is not in
signoff/fercal.toml yet: run by the sign-off it starts once per corner, and each run was still in
global routing after 11 CPU-minutes, so its five rows stand in signoff/pending.

## Set-up

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make typ` | Converts the staircase and the sine samples with the whole circuit at the typical corner, and writes the raw decisions of every conversion to `build/signoff/fercal.sim.convert/spec/convert/typ/decisions.txt`. |
| `make test` | Runs the unit tests (pytest) and `signoff run` on every configuration in `signoff/`. This is what CI runs. |

Both install numpy and pytest first if Python lacks them. The checkout's path must be in lower
case, because ngspice lowercases the file name of the co-simulated sequencer, and `make` stops
with an error otherwise. Other targets:

| Command | What it does |
|---|---|
| `make corners` | The convert bench at every corner: the staircase, the sine samples and the edge inputs. |
| `make mc` | Comparator and capacitor-set mismatch, 30 fixed-seed samples each. |
| `make layout` | Draws the residue stage with Magic (build/layout/fercal_stage.gds). |
| `make layout-picture` | Redraws doc/fercal_stage_layout.png from that GDS. |
| `make extract` | DRC, LVS, extraction and the extracted stage's bench (signoff/fercal_stage.toml). |
| `make crossings` | Each block's shortest bench at the crossings of the supply and temperature ranges, once and outside CI, into doc/crossings.md. |
| `make rtl` | Builds the sequencer for ngspice, the logic through Yosys, and the logic's testbenches. |
| `make multiplier` | Regenerates rtl/fercal_mul.sv, the filter's multiply-adds, from rtl/fercal_mul_gen.py. |
| `make flow` | Runs the logic through the stock sky130hd OpenROAD flow and times the routed result at the slow and fast Liberty corners (build/flow). |
| `make model` | Fits the real-number model's parameters at every corner from stage runs and a noise run, and rewrites `tests/cases/fercal_model_typ.params` from the typical fit. It stops with an error where the fit misses its 0.1 mV aim, which it does at present. |
| `make sndr` | The sndr bench at every corner: a -1 dBFS sine near Nyquist on the model, trained by fercal's LMS at that corner. |
| `make datasheet` | Writes doc/datasheet.md from the values of the last `make signoff` (or `make test`) run in this tree. |
| `make stimulus` | Regenerates the generated bench files (the convert inputs and the switch deck). |

## Model

model/fercal_model.sv is a real-number model of the sampler, the stage and the comparators. It
takes VIN in volts and the sequencer's control vector, and gives the two comparator latches. Each
residue is read from a table for its set (the first cycle at gain 1, set A or set B) and
decision, linear between 129 points. The tables come from one fit of stage runs
(fercal/stage_run.py) with forced decisions. The residue is a polynomial of the summing-node
charge q = g x - (d - 1) 0.3 V, whose terms in q^2 to q^5 are shared by every set, because one
amplifier serves them all. Each set adds its own slope, and each set and decision its own offset.
The fit may miss the runs by at most 0.1 mV rms. Noise is drawn from a fixed seed, and every
noise figure is an estimate, because ngspice has no periodic noise analysis.

| Term | Where it comes from | Applied |
|---|---|---|
| Residue | four fit frames after one warm-up frame, extracted stage | every cycle |
| Input kT/C | Cs + Cf per side on the top plate, read through Cf | each input sample |
| Cycle noise | amplifier output noise from .noise (100 kHz to 10 GHz, sparse solver), tracking-set and summing-node kT/C | each residue |
| Gate refresh | sqrt(2kT/Cgate) between the NMOS gates, times each set's residue per volt of that difference, both from the refresh bench's measure() | drawn at each refresh, added to every residue of the conversion |
| Comparators | thresholds +75 mV and -75 mV | every decision |

The fit frames start from x = -0.85, -0.2, 0.25 and 0.8, and their later decisions come from a
chain predicted 2.5% under the ideal residue with thresholds drawn between 20 and 130 mV, so the
residues cover the swing and stay in it for most cycles. A cycle that leaves the swing (0.32 V)
is dropped with the rest of its conversion. The first frame of every stage run follows the wake
on a settling bias and is not used.

The parameter file has one `name = value` per line, and its first line says what wrote it. The
sndr bench trains the coefficients with fercal/lms.py, the same algorithm as the logic's LMS
engine, on 512 random inputs with 12-bit references, and measures a 4096-sample sine.

### Model benches

| Bench | Stage runs at each corner | Figure |
|---|---|---|
| agreement | fit run (1 + 4 frames), staircase run (1 + 4 frames: x = -0.8125, -0.0625, 0.3125, 0.8125) | residue_rms_mv over the 44 staircase cycles |
| sndr | fit run (1 + 4 frames), refresh run (4 frames), noise run | sndr_db of the -1 dBFS sine after calibration |

The agreement bench gives each cycle of the model the transistors' residue of the cycle before
as its stage input, and only the first cycle starts from the model's own sample. With forced
decisions a chained model would pass on any difference at a gain of 2 per cycle, so the figure
is the error of one cycle of the model. The sndr bench runs the model closed, with its own
comparators.

The figures below come from `signoff sim signoff/fercal.toml BENCH --corner CORNER` on commit
d5a1e58, extracted stage, on a machine shared with other runs.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Residue against transistors, rms (model_agreement) | 2.0 mV | 0.208 | 0.175 | not run |
| Largest residue difference (agreement, own figure) | | 1.11 | 0.394 | not run |
| Fit error over the fit frames (table_fit_rms_mv) | 0.1 mV aim | 0.1008 | 0.1402 | not run |
| SNDR after calibration (sndr) | 56 dB min | 54.33 | not run | not run |
| SNDR with nominal coefficients (own figure) | | 42.09 | not run | not run |
| Refresh noise referred to the input (estimate) | | 0.55 mV | not run | not run |
| CPU time of the agreement bench | 12 min | 12.3 | 13.1 | |
| CPU time of the sndr bench | 8 min | 12.5 | | |

The SNDR misses 56 dB through the refresh of the NMOS gates, as the design review expects.

## Tools

The project needs `signoff`, the sign-off command installed on these machines, together with
ngspice 45 with its Icarus bridge (d_cosim, ivlng), Icarus Verilog, Yosys, the OpenROAD flow in
$FLOW_HOME, Magic, netgen and KLayout (which the sign-off runs for DRC, LVS and extraction), GNU
make, and Python 3 with numpy and pytest. The sign-off's last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## CI time

CI must finish inside 120 minutes on a machine that may have only two cores, so .ci/run is held
to 200 CPU-minutes (user plus system, `/usr/bin/time -v bash .ci/run`). The clean-clone run of commit c22566e on this
machine (8 cores, with other work beside it) took 1:24:48 of wall time and 412 CPU-minutes
(24602 s user, 133 s system), against 343 CPU-minutes for commit 55b87c9. What was done about it, and what was
tried, is in doc/notes/ci-cpu-time.md; the budget is still missed (`ci_cpu` in signoff/pending).

## Not built yet

`signoff/pending` lists every row that is not met yet, with its best figure and its attempts, and
every part of the specification that is not built yet: the datasheet's plots, the design review's
repairs that come after the model (power over the bias core's mismatch, over-range inputs after
mid-scale inputs, wake rows near full scale, VBP as the top plates' reference, the crossings
through the sign-off), and the review's decision hold and sampler phases.
