# The summing node measured 3 pF in reset

## What failed

The noise run's probe of the summing node, a 1 MHz AC current into SUMP with the reset closed,
gave 3.1 pF at typical, six times the gate, coupling and wiring capacitance that the node has.

## Cause

With the reset closed, SUMP sees VBP through the reset switch, and VBP carries the bias's 2 pF
reservoir. At 1 MHz the switch's resistance is negligible against that capacitor, so the probe
measured both.

## Fix

The probe runs at 1 GHz, where the switch's resistance isolates the reservoir. It now reads
0.54 pF at typical.
