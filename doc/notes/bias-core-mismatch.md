# Amplifier current spread by the bias core's mismatch

## What failed

The capmatch bench missed set_gain_match at slow_cold with 0.420 LSB (sample 26) against 0.2, and
four of the 30 samples were outside. In each of them the stage had not settled by the end of the
amplify phase.

## Why

A copy of the capmatch deck that also printed the bias nodes and the supply current in the reset
phase showed the cause (`signoff sim` at slow_cold with 30 samples on commit b33772d, 0.420 LSB as
in the sign-off's own run). Over the 30 samples at slow_cold the supply current in reset ran from 20 to
421 uA (median 184 uA, sigma of its logarithm 0.73), VBP from 0.17 to 0.42 V, and the four samples
over the bound were the four with the least current (20 to 56 uA). Sample 26 amplified with almost
no current at all.

The whole spread comes from the beta multiplier. With K = 4 its triode resistor XMR sees only some
50 mV, and the core was one 0.5/0.5 unit (MC3) against four (MC4 to MC7), so the offset between
the two sides was about 11 mV rms. Every mirror of the bias takes its current from that core, so
the amplifier, VCN and VCP all moved together.

## Fix

The core is now four units against sixteen, each drawn as its own instance, with four PMOS units
in each side of the mirror (MC1, MC2) and the power-down cut MC0 four times as wide. The offset
between the two sides halves, and the sigma of the logarithm of the supply current fell from
0.73 to 0.23. The resistor XMR went from 0.42/3.4 to 1.46/3.4, which leaves the
unit current about where it was (1.3 uA at typical). The same change raised the amplifier current
from 119 to 162 uA per side at typical (see the note on the amplifier's current at slow_cold).

| Corner | Samples | Supply current in reset | Largest figure |
|---|---|---|---|
| slow_cold, before | 30 | 20 to 421 uA | 0.420 LSB (sample 26) |
| slow_cold, after | 30 | 181 to 506 uA | 0.096 LSB (sample 20) |
| typ, after | 30 | 259 to 630 uA | 0.093 LSB (sample 20) |

The figures after the fix come from `signoff sim` of the same deck with the bias nodes printed, with
30 samples, on the working tree of branch amp before its commit. The slow_cold run came before HOLD
got its second discharge unit, which acts only at wake, and the capmatch bench starts with the bias
enabled. Before the fix, typ gave 0.184 LSB
in the CI run behind the project's results table.
