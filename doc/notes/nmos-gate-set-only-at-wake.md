# NMOS gates left off their bias at slow_cold

## What failed

With Cc raised to 0.9 pF (see the note on the amplifier's settling) the staircase at slow_cold
ran away in every conversion: the residue common mode sat at 0.69 to 0.93 V instead of 0.55 V,
and staircase_error_lsb was 157 LSB (`signoff sim` of the convert bench at slow_cold).

## Why

The NMOS gates GNP and GNN were set to VBN only while the converter woke, and then floated on
their capacitors for as long as it stayed awake. At slow_cold VBN is slew-limited after enable:
it charges its own 2 pF and both gate nodes from one replica slice once the boost has ended, and
with 1.85 pF on each gate node it was still at 0.625 V, 133 mV short of its final 0.758 V, when
the first frame released the gates (wake bench waveforms, 3-conversion run). The gates kept that
error for good, the NMOS carried less current than the PMOS in every amplify phase, and the
capacitive CMFB can only follow charge, so the output common mode rose by 0.15 to 0.25 V.

## Fix

Two changes. The sequencer closes the gate switches again in the high half of every clock 0,
while the amplifier is held in reset, so a gate error now lasts one conversion at most and the
first frame's clock 0 finishes what the wake left. Leakage on the gates during long awake
periods no longer builds up either. The gate nodes were also made lighter: Cc went to 0.5 pF and
each CMFB capacitor from 0.4 to 0.3 pF, so a gate node is 1.25 pF. At slow_cold VBN is then within
2 mV of its final value at the first frame (580 ns, release at 200 ns) and the common mode stays
at 0.54 to 0.55 V through the run.

The refresh samples kT/C on each gate node once a conversion, about 57 uV rms on 1.25 pF. This
is a new noise term that the noise estimate must carry.
