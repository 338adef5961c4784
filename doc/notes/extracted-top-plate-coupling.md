# The extracted stage fits worse than the schematic

## What failed

With the first drawn stage extracted, the residue fits of the clean-clone CI run of commit 8ab382a
came out well above the schematic's (a8b7658), most of all in the first cycle:

| Corner | First cycle | Set A | Set B | Joint fit |
|---|---|---|---|---|
| typ | 0.141 (0.050) | 0.068 (0.035) | 0.088 (0.037) | 0.112 (0.053) |
| slow_cold | 0.502 (0.302) | 0.225 (0.168) | 0.256 (0.175) | 0.358 (0.245) |
| fast_hot | 0.128 (0.012) | 0.031 (0.009) | 0.045 (0.011) | 0.100 (0.014) |

All in LSB, schematic in brackets. The first cycle got ten times worse at fast_hot, where the
amplifier is fastest, so slower settling was not the cause.

## Cause

The top plates of the two sets were coupled to each other by 3 to 20 fF, unevenly (TAP to TBP
17.6 fF, TAN to TBN 20.0 fF, TAP to TBN 5.9 fF, TAN to TBP 11.7 fF). Most of it came from the
top-plate buses below and above the array, which ran side by side on metal4 at a 4 um pitch for
up to 150 um, and from their metal5 joins left of the array. The other set's top plates move
between VBP and the summing node while a set holds its charge, and an uneven coupling turns that
into a differential error that depends on the conversion before.

We first suspected the 0.4 to 2.4 fF from the other set's bottom plates. Four residue runs at
fast_hot on the extracted netlist of that layout, with chosen couplings deleted from it, settled
the question (`signoff sim` of the residue bench on dev configurations that set `extracted` to
the edited netlist, working tree on commit b33772d with the converter's stage wire loads removed):

| Couplings deleted | First cycle | Set A | Set B | Joint fit |
|---|---|---|---|---|
| none | 0.128 | 0.031 | 0.045 | 0.100 |
| top plate to top plate (61 fF) | 0.019 | 0.026 | 0.042 | 0.041 |
| top plate to the other capacitors' bottom plates (21 fF) | 0.105 | 0.022 | 0.030 | 0.099 |
| both | 0.022 | 0.020 | 0.029 | 0.037 |

## Fix

The top-plate buses now run between grounded metal4 shields, their joins between grounded metal5
shields, and every bus runs the array's full width. The buses are ordered TAP, TBN, TAN, TBP
below the array (mirrored with the sets swapped above it), which gives every pair of top plates
the same number of strap crossings. The extracted couplings between top plates are now 3.5 to
5.1 fF, and TAP and TAN see the same from each plate of the other set.
