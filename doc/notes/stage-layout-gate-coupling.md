# Drawn stage coupled one output to the other half's NMOS gate

## What failed

In the first extraction of the drawn stage the settling bench gave a set A residue of 262.4 mV at
typical for an input of x = 0.9, against 236.5 mV with the schematic stage, and the residue was
still 0.80 mV from its settled value at the end of the amplify phase (0.19 mV with the schematic).
LVS matched and DRC was clean.

## Why

Below the capacitor row the four metal4 lines ran side by side for about 100 um in the order GNP,
GNN, OUTP, OUTN. That gave OUTP 25.1 fF to GNN against 14.3 fF from OUTN, so the two CMFB pairs no
longer cancelled the differential output on GNN. The NMOS path of the negative half has a gain of
a few tens from its gate, so 11 fF out of about 1.2 pF on the gate is a strong positive
differential feedback. The loop then ran with a negative effective gain inside the feedback of
Cf, and the closed-loop gain came out above Cs/Cf. The other lines of the halves (risers, gate
buses of M1 and M4, the small-device buses) had the same kind of unbalanced neighbours on a
smaller scale, for example 6.1 fF from GNN to the CMFB driver's BI against 0.4 fF from GNP.

## Fix

Every pair of lines of the two halves now has a quiet line between them (VSS, AVDD, VBN, VCP or
VCN), in the capacitor row's buses, the risers and the transistor rows' buses, so each half sees
the same neighbours. The extraction now gives 14.6 and 14.3 fF from OUTP and OUTN to GNN and 14.5
and 14.9 fF to GNP, 3.3 fF between GNP and GNN (36.7 fF before), and a residue of 238.7 mV at
typical. The shields add about 30 fF to each gate node, which is part of why the extracted stage
settles more slowly than the schematic one.
