# The model's residues ran away from the transistors' when chained

## What failed

The first agreement run of the model against a stage with a 2% gain error and a cubic (the
synthetic stand-in of tests/test_model_sim.py) fed each cycle of the model its own residue of the
cycle before, with the decisions forced. A table that misses the stage by 10 uV in cycle 1 missed
it by several millivolts by cycle 11, and one conversion whose forced decisions took it out of the
tables' range missed by volts.

## Cause

With the decisions forced, nothing closes the loop. Every cycle multiplies the difference that it
receives by the stage gain, about 2, so a difference in cycle 1 reaches cycle 11 amplified about
2^10 times. A chained comparison within 2 mV rms would need the tables, and the transient
simulation of the transistors, to agree to a few microvolts.

## Fix

The agreement bench gives each cycle of the model the transistors' residue of the cycle before as
its stage input (`+stage_inputs` of model/fercal_model_tb.sv), so each cycle's error is the
model's own. Only the first cycle starts from the model's own sample of the input. The bench
keeps this on purpose, so residue_rms_mv measures the error of one cycle of the model, not the
error of eleven chained cycles. The chained behaviour of the model is judged by the sndr bench,
which runs it closed, with its own comparators.
