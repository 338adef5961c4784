# CI takes more CPU than a two-core machine can give it

## What failed

A clean-clone CI run of commit 55b87c9 used 343 CPU-minutes (54 minutes on 8 cores). On a machine
with two cores that is over 170 minutes, against CI's limit of 120, and the model, the logic and
the flow add their own benches.

## Where the time goes

A whole-circuit deck spends about 80% of its time loading device models (ngspice's `rusage all`:
100 of 125 s in a three-conversion run with the trapezoidal rule), about 5 Newton iterations a
time point, and a time point every 0.36 ns on average. Some 750 transistors are loaded at every
iteration. A stage-level run without the comparators' decisions and the sequencer costs about
as much per microsecond, because the sampler's drivers and the bias dominate: 60 to 80 CPU-seconds
a frame on a loaded machine.

Three conversions at typ (x = -0.9375 to -0.6875, 3.7 us, `signoff sim` of a cut copy of the
convert deck; codes rebuilt with the coefficients trained on the even levels of the 30-conversion
Gear run at typ):

| Integration | CPU s | Largest code move |
|---|---|---|
| Gear, 5 ns step ceiling (the benches' setting) | 221 | reference |
| Gear, 1 ns | 225 | 0.008 LSB |
| Gear, reltol 2e-3 | 155 | 0.014 LSB |
| trapezoidal, 5 ns | 136 | 0.008 LSB |
| trapezoidal, 1 ns | 150 | 0.133 LSB |
| trapezoidal, 0.5 ns | 186 | 0.162 LSB |
| trapezoidal with xmu = 0.4, 1 ns | 138 | 0.162 LSB |

A setting is only taken if no code of the full convert record moves by more than 0.05 LSB at any
corner. The damped trapezoidal rule with a 1 ns ceiling, run on the whole 30-conversion record at
every corner, moved codes by up to 0.20, 0.16 and 0.23 LSB at typ, slow_cold and fast_hot (no
conversion ran away), so it was not taken.

## What was changed

- The edge inputs ride in the convert record. The edges bench converted the eight even staircase
  levels again for its own training; it is gone, and its rows read the convert bench's figures.
- The wake bench converts three times after release instead of five, which is what the wake time
  needs (the first conversion, and a settled one after it).
- The power-down current at the split supply has a bench of its own that stops at 1 us, instead of
  a whole wake run.
- The residue fit comes from a stage-level run with the phases and decisions forced, without the
  comparators' decisions and the sequencer.

## What was tried and not kept

- One shared release delay for the sampler's eight held drivers instead of one delay line each
  cut a four-frame stage run by 8% (286 against 311 CPU-seconds at typ). The shared line toggles at
  both clock edges, like the per-driver lines together did, so the time steps did not grow.
  A run with every delay line built from ordinary inverters took 178 s against 303 s, so the slow
  edges themselves are the cost, not their number. The circuit was left as it was.
- The damped trapezoidal rule (above).

The CPU time of the whole CI run is in the README, and `ci_cpu` in signoff/pending holds what is
still over the budget.
