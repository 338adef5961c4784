Design review of the plan
=========================

Before any circuit was drawn, the plan was read against the specification by independent
readings, each working concrete cases through it at the worst corner. Seven faults were found.
The plan was changed for each of them and no requirement was eased. The table gives the failing
case, the fix carried by the design, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Serious
     - At ss, -40 C and 1.62 V a transmission gate hardly conducts between about 0.75 and 1.05 V
       (one 8/0.15 gate gave 1.3 kOhm at 0.70 V and 140 kOhm at 0.90 V). Input, common mode,
       residue, sub-DAC middle level and the NMOS gate bias of the first plan all sat in that band,
       so tracking, the sub-DAC and the resets failed at slow_cold.
     - Every switched node is placed where one device of its gate conducts at every corner. The
       input sits at 0.40 V, the output and sub-DAC at 0.55 V, the residue swings half the input
       range (gain 1 in the first cycle), the summing node is the PMOS gate at VBP and the NMOS gate
       is AC-coupled. Capacitors are 1 pF per side to hold kT/C.
     - ``switches`` (worst on-resistance of every sampler switch over its range, every corner);
       ``residue`` and ``convert`` at slow_cold.
   * - R2
     - Serious
     - At wake the bias charged VBN's capacitor and the amplifier gates with about 5 uA, which
       took 0.35 to 0.45 us at slow_cold, after the first sample. Conversion 1 ran half-biased and
       the first good code came after 2.2 us.
     - The bias is boosted 4x while the sequencer waits, the amplifier is held in reset meanwhile,
       and the wake count is a register (default 3).
     - ``bias_start`` with the stage as load; ``wake`` at every corner.
   * - R3
     - Moderate
     - The calibrated code of conversion 1 came 12 clocks after d12, at 2.25 to 2.4 us, although
       the raw code was in time.
     - The correction filter finishes within 6 clocks of d12, two recursion steps per clock.
     - ``rtl`` (row ``logic_bench``): every code must come six clocks after the edge that
       registers its d12, and the first after each power-down release within 2 us (1.91 us at
       worst in the testbench).
   * - R4
     - Moderate
     - A quarter-width reference pair on VREFP and VREFN is large-signal: at slow_cold one
       reference device turned off and the threshold moved from 0.15 V to 0.19 to 0.25 V.
     - PMOS-input StrongARM with an equal reference pair on the threshold taps VTHH and VTHL at
       the residue common mode.
     - ``comp_offset`` prints the mean threshold at every corner and the sigma of 30 samples.
   * - R5
     - Moderate
     - With DVDD at 1.62 V and AVDD at 1.98 V, every control held high leaves 0.36 V on the PMOS
       of its AVDD input inverter, 1 to 4 uA in all against the 2 uA power-down limit.
     - Every control and the analog enable are parked low in power-down.
     - The project's row ``powerdown_current_split`` (``wake`` at fast_hot with DVDD 1.62 V).
   * - R6
     - Moderate
     - The tracking set samples each output single-ended, so residue common mode is carried into
       the next cycle with a gain near 1, and a 7% current mismatch grew to 57 to 146 mV by
       cycle 11.
     - CMFB capacitors sized for a common-mode gain of at most 0.5 per cycle, with a budget of
       20 mV of common-mode spread.
     - ``convert`` prints ``cm_spread_mv`` at every corner.
   * - R7
     - Moderate
     - The noise budget left out the kT/C of the reset and refreshed gate nodes, giving 0.23 mV
       and 58.8 dB, so the 59 dB stretch goal was lost.
     - Every sampled or reset node is budgeted, capacitors are 1 pF, and the NMOS gate is set at
       wake and then held, so its kT/C is a fixed offset that gamma removes.
     - The noise estimate from .noise and kT/C that feeds the model, and ``sndr`` at every corner,
       once the model is built (listed in signoff/pending).

The readings also checked held charge over one low half at 105 C, inputs beyond full scale,
comparator metastability, capacitor mismatch between the two sets, the truncation left after 12
decisions at a stage gain of 1.89, the serial port's bandwidth and the CPU time of CI, and found no
fault there.

Review of the first circuit
===========================

The first circuit that converted (commit ad91507) was read against its netlists and its CI run,
and the plan was read a second time. The table gives each finding, what was done and the run that
shows it. Findings R8 to R13 come from the circuit, P1 to P4 from the second reading of the plan, and
R14 to R16 from the work that closed the corners and brought the drawn stage into the converter.
The circuit review also found the first-cycle threshold, the drift of the NMOS gates and the
phases from routed logic, which are the same as P1, P2 and P4 and are given there. Where a row says
that something was not run, it was not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Finding
     - Failing case
     - What was done
     - Run
   * - R8
     - One coefficient set serves three transfers, but the separate cubic fits of the first cycle
       and of sets A and B gave beta 0.4993, 0.4973 and 0.4975 at typ. A beta difference of 0.002
       is 1 LSB at the input.
     - The cause was the amplifier's settling: Cc of 0.15 pF passed only 14% of the summing-node
       signal to the NMOS gate, and the loop settled with a 9 ns time constant. Cc is now 0.5 pF
       and each CMFB capacitor 0.3 pF. The residue bench prints beta for each group and the
       residual of one cubic fitted to all cycles together, which is a project row
       (``residue_joint_fit``, at most 0.3 LSB). The other candidates (common-mode
       drift, sub-DAC reference settling, kickback at the first sampling instant) were not run one
       by one, because the groups agreed once the settling was mended.
     - The residue records of the clean-clone CI run of a8b7658, fitted again: beta 0.49989,
       0.49961 and 0.49962 at typ and 0.49979, 0.49846 and 0.49867 at slow_cold; joint fit 0.053,
       0.245 and 0.014 LSB at typ, slow_cold and fast_hot. On the extracted stage (clean-clone CI
       run of 8ab382a) the joint fit was 0.112, 0.358 and 0.100 LSB, which keeps the stage out of
       the converter for now.
   * - R9
     - The separate fits left 1.14, 0.74 and 0.83 LSB at slow_cold against 0.3.
     - The larger Cc (R8) brought the first cycle to 0.302 LSB and the sets to 0.168 and 0.175
       LSB on the schematic stage. The device at the swing ends is M1, which ran 50 to 77 mV
       from triode at slow_cold with VCP at 0.226 V, and the stage was short of
       transconductance. VCP is lower now and the amplifier has more current (R16). On the
       drawn stage the first cycle also carried the last conversion (R15).
     - Residue on the schematic stage with the new bias: 0.044, 0.014 and 0.009 LSB at
       slow_cold, typ and fast_hot (``signoff sim`` on branch ``amp`` before its merge, a71ba98).
       On the extracted stage in the converter: 0.050, 0.082 and 0.057 LSB at typ, slow_cold
       and fast_hot, joint fit 0.063, 0.116 and 0.064 LSB (``make signoff`` on a71ba98).
   * - R10
     - Comparator decisions fell back: a latched decision flipped later in the same low half.
     - The whole-circuit decks integrate with Gear's method. With the comparators' internal nodes
       saved, each flip happened within one long time step with no input change, and the same
       short run that failed with the usual settings (``xtrtol=7``, 5 ns step ceiling) converted
       right with the default ``xtrtol`` and a 0.1 ns ceiling, so these flips are the simulator's.
       The run was made on the sampler with local phases (P4), not on the conversions of ad91507.
     - Three conversions at typ on the variant with local phases, which did not land
       (doc/notes/sampler-local-phases.md).
   * - R11
     - The wake time counts whole conversions and shows no margin, and only x = 0.5 was run.
     - The wake bench prints the first conversion's raw-code error (``first_error_lsb``) and the
       largest bias-line error at its sampling instant (``bias_error_mv``), and a project row runs
       it at x = -0.5 (``wake_time_negative_input``).
     - ``wake`` at every corner in CI.
   * - R12
     - Inputs between the staircase levels, near both ends and 5% beyond full scale were not run
       by any bench, and the review found a runaway near negative full scale and a code that
       folded back beyond full scale.
     - The edges bench converts codes 1, 510, 513 and 1022 and x = -1.05 and +1.05 after the even
       staircase levels, on which it trains its own coefficients. An overdriven frame left its last
       residue on set B, and set B now tracks the reset output in clock 0. The calibrated code is
       clipped to 0 and 1023 after the recursion. The runaway and the fold-back did not occur
       on this bench. The common mode of an overdriven frame still reaches the next frame through VBP
       (doc/notes/overdriven-frame-memory.md).
     - ``edges`` at every corner: ``edge_error`` (1.125, 0.611 and 1.495 LSB at typ, slow_cold
       and fast_hot, missed at typ and fast_hot) and ``edge_clipping`` (0 at every corner),
       ``signoff sim`` on commit 71632bb on the schematic stage. On the extracted stage with
       the present bias (``make signoff`` on a71ba98) edge_error is 3.686, 1.014 and 1.890 LSB,
       missed at every corner and listed in signoff/pending.
   * - R13
     - KLU breaks .noise, and every simulation runs with KLU.
     - Nothing uses .noise yet. The noise bench of the model must run with the sparse solver and
       fail on a zero figure.
     - Listed with the model in signoff/pending.
   * - R14
     - With the drawn stage extracted, the first cycle fitted ten times worse than on the
       schematic at fast_hot (0.128 against 0.012 LSB) and the staircase missed at slow_cold
       (1.807 LSB).
     - The two sets' top plates were coupled by 6 to 20 fF through top-plate buses running side
       by side. Deleting those couplings from the extracted netlist brought the first cycle to
       0.019 LSB at fast_hot, and deleting the couplings to the other capacitors' bottom plates
       instead left 0.105 LSB. The buses now run between grounded shields, all at the array's
       full width and in an order that gives each pair of top plates the same crossings, which
       leaves 2.3 to 3.9 fF (doc/notes/extracted-top-plate-coupling.md).
     - Residue runs at fast_hot on dev configurations with edited netlists (``signoff sim``,
       working tree on b33772d); the shielded layout gave 0.080 LSB for the first cycle there
       before R15.
   * - R15
     - The first cycle of a conversion depended on the last residue of the conversion before:
       0.538 LSB at slow_cold on the extracted stage, its fit residuals following that residue
       by about 8 uV per mV, and up to 4.2 LSB after an input 5% beyond full scale.
     - Set B sat idle in clock 0 with the last residue on its bottom plates and met OUT at the
       start of clock 1. It now tracks the reset output in clock 0
       (doc/notes/first-cycle-memory.md, doc/notes/overdriven-frame-memory.md).
     - Residue at slow_cold and fast_hot on the shielded layout: first cycle 0.049 and 0.009
       LSB, against 0.538 and 0.080 before; the staircase at slow_cold 0.308 LSB against 1.413
       (``signoff sim`` on the tree of commit b3ccdb9, the residue runs with its top-plate
       buses 1.6 um wide).
   * - R16
     - The stage settled to fewer than 6 time constants at slow_cold, set_gain_match missed at
       slow_cold (0.420 LSB), and residue_fit missed there by a hair (0.302 LSB).
     - M1 ran 50 to 77 mV from triode across the swing at slow_cold, and the bias core's
       mismatch spread the amplifier's current from 20 to 421 uA over the 30 samples. The core is
       now built from matched units with a wider triode resistor, VCP is lower, and the amplifier
       runs at 162 uA per side at typical (doc/notes/amplifier-current-slow-cold.md,
       doc/notes/bias-core-mismatch.md). stage_settling still misses, see signoff/pending.
     - ``make signoff`` on a71ba98, extracted stage: set_gain_match 0.091 and 0.139 LSB at typ
       and slow_cold, stage_settling 6.58, 5.96 and 6.82 time constants, analog power 0.760 mW
       at typ, bias start-up 0.31 us at slow_cold.
   * - P1
     - In clock 0 the comparators see the input at 0.40 V while their thresholds were set at the
       residue common mode, so the first-cycle threshold shrinks at slow_cold, and with offset it
       could leave the 0 to 300 mV band that the first cycle allows.
     - ``comp_offset`` finds the thresholds of both comparators at both common modes in each of
       its 30 mismatch samples, and a project row (``first_cycle_threshold_margin``) needs 15 mV
       between every first-cycle threshold and the nearer edge of 0 to 300 mV at every corner.
       The smallest margin was 30.8 mV, so the thresholds were not moved to the input common
       mode. The bench's own failure at fast_hot was its 50 ps time step, which put the found
       threshold 1.3 mV high; it now runs at 10 ps.
     - 30 samples at every corner before the stage was drawn: margins 49.3, 30.8 and 47.8 mV at
       typ, slow_cold and fast_hot (``signoff run --only spec`` on a private copy of the
       configuration), and ``comp_offset`` in CI.
   * - P2
     - The NMOS gates were set only at wake and then floated, so leakage over a long run of
       conversions would move them.
     - The sequencer refreshes the gates from VBN in the high half of every clock 0, while the
       amplifier is held in reset. With the gates started 99.8 mV above VBN and no refresh at
       wake, one clock-0 refresh left them 0.6 mV from VBN, but VBN itself was pulled 29 mV up by
       the charge of the gate capacitors, and the first residue moved by 0.43 mV (x = 0.9). A second
       refresh was not simulated. Each refresh leaves about 56 uV rms of kT/C on a
       gate (1.3 pF), a fixed offset for the rest of that conversion. This is an estimate, and it
       enters the model's noise, which is not built yet.
     - ``signoff sim signoff/fercal_stage.toml stage_settle --corner typ --at gn_start=0.711,0.811
       --at awake=1`` on the extracted stage.
   * - P3
     - A cubic model of the residue would leave out exactly the error that the correction
       filter cannot remove, and report about 59 dB where the circuit gives about 52.
     - The model reads each residue from a 129-point table per set and decision, filled from a
       fifth-order fit of the summing-node charge to stage runs of the extracted stage, never a
       cubic. The fit misses its runs by 0.1008, 0.1402 and 0.1708 mV rms at typ, slow_cold and
       fast_hot against its 0.1 mV aim, which signoff/pending lists.
     - ``signoff sim signoff/fercal.toml agreement`` at each corner (0.208, 0.175 and 3.284 mV
       rms, the last missed and listed).
   * - P4
     - The sampler's phases are gated from the clock in the logic, so the order of the switch
       events at an edge rests on skew between routed outputs.
     - The fix was built on a side branch that did not land: the logic sends registered state
       bits and the sampler forms every phase from one clock with break-before-make at both
       edges. In the whole circuit the comparator latches then flipped in long time steps at
       the sampler's own edges (R10). With fine steps the same runs converted right, but at
       three times the run time. It is not in the converter, and the case stays open in
       signoff/pending.
     - doc/notes/sampler-local-phases.md.

Review of the drawn converter
=============================

The converter with its drawn stage (commit 55b87c9) was read against its netlists, notes and CI
run, with short stage runs of its own. D1 and D2 are taken up below. D3 to D7 (power over the bias
core's mismatch, over-range inputs after mid-scale inputs, wake rows near full scale, VBP as the
top plates' reference, and the crossings through the sign-off) come with the repairs after the
model and stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Finding
     - Failing case
     - What was done
     - Run
   * - D1
     - The NMOS gates are refreshed from VBN in every clock 0, so each conversion starts with a
       new kT/C difference between them, held through all eleven cycles: about 0.5 mV rms at the
       input, which with quantization alone leaves the SNDR row near 56 dB.
     - A stage-level refresh bench measures the residue per mV of gate difference (3.36, 3.32
       and 3.27 for the first cycle, set B and set A at typ), the gate node's capacitance
       (1.32 pF) and the stage gains, and refers the kT/C of the refresh to the input: 0.55,
       0.48 and 0.64 mV rms at typ, slow_cold and fast_hot, an SNDR estimate of 54.9, 55.8 and
       54.0 dB with the budgeted 0.20 mV of other thermal noise. These are estimates from kT/C.
       The project row ``refresh_sndr_estimate`` asks for 57 dB. Three larger coupling
       capacitors were run on the schematic stage (56.4, 56.9 and 57.1 dB), none is built into
       the layout, and the row stands in signoff/pending with the three attempts
       (doc/notes/refresh-noise.md).
       The model draws the offset once per conversion at the refresh and holds it.
     - ``signoff sim signoff/fercal.toml refresh`` at each corner, extracted stage; the attempts
       through copies of the cells at typ.
   * - D2
     - CI used 343 CPU-minutes, more than a two-core machine can give inside CI's 120 minutes.
     - The edge inputs ride in the convert record, the wake run converts three times instead of
       five, the split-supply power-down current has a 1 us bench, and the residue fit comes from
       a stage-level run. Gear's method with a 1 ns ceiling, the trapezoidal rule (plain and
       damped) and a looser reltol were timed and compared by their codes; none was taken. A
       shared release delay in the sampler saved 8% and was not kept. The model adds its own
       benches, and the total stays over the budget: ``ci_cpu`` in signoff/pending
       (doc/notes/ci-cpu-time.md).
     - /usr/bin/time around .ci/run on a clean clone, in the README.
