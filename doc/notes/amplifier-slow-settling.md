# Residue amplifier settles too slowly

## What failed

In the CI run of commit 3a40304 the sine samples at typical came out up to 1.31 LSB off, and still
1.17 LSB off with least-squares coefficients, so no single inverse map fitted the stage. Splitting
each conversion's error by cycle (output of every cycle read from the convert bench's record) put
almost all of it in the first cycle: its residue for x = 0.7875 was 165.6 mV there, while short
runs of the same input at typical gave 166.8, 166.8, 166.9 and 167.1 mV, and 166.3 mV with
reltol at 1e-4. The spread of 1.5 mV is 1.3 LSB at the input.

## Why

The NMOS gate of each amplifier half is coupled to the summing node by Cc, and with Cc at 0.15 pF
against 0.8 pF of CMFB capacitors only 14% of the summing-node signal reached it. The inverter
worked almost as a PMOS common source, with about 1 mS of transconductance against the 2 mS of
the settling budget. The difference between two conversions of the same input decayed with a
time constant of about 9 ns, so at the end of the 41.7 ns amplify phase the output was still
moving by 0.4 mV/ns and kept about 1% of whatever the transient at the start of the phase had
left. The switch edges at the start of the amplify phase are resolved differently by the
simulator from one conversion to the next, and that share decided the residue to 1 mV. The low
transconductance also cost loop gain: the first cycle's gain was 0.967 of its ideal value.

## Fix

Cc went first to 0.9 pF (21 x 21 um MIM). The loop bench at typical then gave a unity-gain
frequency of 26.1 MHz and a loop gain of 37.2 dB, against 17.9 MHz and 33.5 dB before, the first
cycle's gain rose to 0.985 of ideal, and two conversions of the same input differed by 0.11 to
0.13 mV in their first residue (4-conversion runs at typical). The convert bench at typical gave
0.108 LSB on the sine samples and 0.184 LSB on the held-out staircase levels.

The larger gate node then loaded VBN too much at wake (see the note on the NMOS gates), so the
final sizes are Cc = 0.5 pF and 0.3 pF for each CMFB capacitor. The lighter CMFB capacitors also
unload the outputs, and the loop bench gives 26.8 MHz and 36.6 dB at typical, 23.7 MHz at
slow_cold and 29.1 MHz at fast_hot, with 92 degrees of phase margin at each.
