# Forced decisions from an ideal chain left the stage's swing

## What failed

The first fit runs forced decisions predicted by an ideal chain (gain 2, thresholds anywhere in
the redundancy window). In a six-frame stage run at typical the residues of four frames left the
swing by cycle 7 to 10 and reached 1.6 V, so a third of the cycles could not be used.

## Cause

The extracted stage gives about 2.5% less than the ideal residue (a gain of 1.952 and a DAC step
of 0.293 V at typical). With the decisions forced the difference doubles every cycle, and a few
millivolts in cycle 2 is a few hundred by cycle 9. The first frame after the wake was also 0.9 mV
off the same frame one conversion later, because the bias was still settling.

## Fix

The fit's decisions are now predicted with every residue 2.5% under the ideal one, and with
thresholds drawn between 20 and 130 mV, which keeps the prediction away from the edges of the
swing. Cycles that still leave the swing are dropped with the rest of their conversion. Every
stage run starts with one warm-up frame at x = 0 that no figure uses.
