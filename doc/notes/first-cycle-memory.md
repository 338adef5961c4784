# The first cycle remembered the last conversion

## What failed

On the extracted stage at slow_cold, the cubic fit of the first cycle left 0.538 LSB against the
specification's 0.3, while sets A and B left 0.264 and 0.288 LSB (`signoff sim signoff/fercal.toml
residue --corner slow_cold` on the working tree with the shielded top-plate buses, before the fix
below). The first cycle's input is a settled source, so it should have been the easiest group.

## Cause

The fit residual of each of the 16 conversions followed the last residue of the conversion before
it, about 8 uV per mV. Set B samples OUT in the last clock of a conversion, and then sat idle with
that residue on its bottom plates through clock 0. In clock 1 it starts tracking OUT, so its
bottom plates were pulled from the old residue to the new output at the moment set A started
amplifying. At slow_cold the amplifier has settled to fewer than 5 time constants by the end of
the amplify phase, so part of that kick is still in the first residue, and it depends on a
conversion that no fit of this one can see.

## Fix

Set B now tracks the output in clock 0 too, while the amplifier is held in reset, so it enters
clock 1 holding VCMO on its bottom plates and VBP on its top plates, whatever the last conversion
was. The change is one term in the sequencer's plan of the next high half. The same residue run
with it gave 0.049 LSB for the first cycle at slow_cold (0.254 and 0.288 LSB for the sets) and
0.009 LSB at fast_hot, against 0.080 LSB before.
