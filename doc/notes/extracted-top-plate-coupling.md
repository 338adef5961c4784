# The extracted stage fits worse than the schematic

## What failed

With the drawn stage extracted, the residue fits of the clean-clone CI run of commit 8ab382a came
out well above the schematic's (a8b7658), most of all in the first cycle:

| Corner | First cycle | Set A | Set B | Joint fit |
|---|---|---|---|---|
| typ | 0.141 (0.050) | 0.068 (0.035) | 0.088 (0.037) | 0.112 (0.053) |
| slow_cold | 0.502 (0.302) | 0.225 (0.168) | 0.256 (0.175) | 0.358 (0.245) |
| fast_hot | 0.128 (0.012) | 0.031 (0.009) | 0.045 (0.011) | 0.100 (0.014) |

All in LSB, schematic in brackets. The first cycle got ten times worse at fast_hot, where the
amplifier is fastest, so slower settling is not the whole story.

## Likely cause

The extraction couples each top plate to the bottom plates of the other capacitors by 0.4 to
2.4 fF, and not symmetrically. TAP sees 2.39 fF from CFBN and 0.82 fF from CSBN, but only 0.54 fF
from CFBP and from CSBP. While set A samples the input in clock 0, set B's bottom plates float
with the last residue of the previous conversion on them, and whatever they move by in clock 1
reaches TAP. 2.4 fF against 0.3 V is 0.7 fC, about 0.6 mV on the 1.1 pF at TAP, or half an LSB at
the input, and it depends on the previous conversion, which no cubic of this conversion's input
can follow. This has not been confirmed by a run.

## Fix to try

Shield every top-plate route from the other set's bottom-plate routes with a grounded line, and
give the positive and negative sides the same couplings, so that what remains is common mode.
Then check the first cycle with a run that converts one input right after conversions of either
sign.
