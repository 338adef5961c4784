# The NMOS-gate refresh draws a new offset every conversion

## What we found

The gates GNP and GNN are set to VBN through one switch each in the high half of every clock 0.
When the switches open, each gate keeps its own kT/C sample, so every conversion starts with a new
difference between the gates that stays for all eleven amplify phases. The NMOS turns that
difference into an offset of the summing node, and the residue carries it in every cycle.

The refresh bench (fercal/refresh_bench.py) measures this on the extracted stage. After a warm-up
frame and a reference frame, a 0.63 V bench step through 5 fF on each gate moves the gates about
4.7 mV apart late in the reset half of clock 0, after the refresh has opened, and a frame with a
6 mV input step gives the stage gains. From the two it takes each cycle's own offset per volt of
gate difference and refers the sum over the eleven cycles to the input. The same step gives the
gate node's capacitance.

| Figure (typ, extracted stage) | Value |
|---|---|
| Residue per mV of gate difference, first cycle, set B, set A | 3.36, 3.32, 3.27 mV |
| Stage gains, first cycle, set B, set A | 0.977, 1.954, 1.953 |
| Gate node capacitance | 1.32 pF |
| Input-referred offset per mV of gate difference | 6.97 mV |
| Gate difference drawn by each refresh, sqrt(2kT/C) | 79 uV rms |
| Input-referred refresh noise | 0.55 mV rms (0.47 LSB) |
| SNDR estimate, -1 dBFS | 54.9 dB |

The noise figures are estimates from kT/C, because ngspice has no periodic noise analysis. The
SNDR estimate adds quantization (0.34 mV) and the 0.20 mV of other thermal noise that the
architecture budgets. It is 1 dB short of the specification's 56 dB before anything else, so the
project row `refresh_sndr_estimate` asks for 57 dB, and the model draws the offset once per
conversion at the refresh and holds it through the conversion.

## What was tried

More capacitance on the gates alone does not help: the coupling Cc/C of the summing-node signal onto
the NMOS gate falls, and the offset per mV of gate difference rises about as fast as the kT/C
falls. Cc = 0.5 pF and about 1.25 pF of gate node sit close to the best ratio. What helps is a
larger Cc with the CMFB capacitors scaled with it, so the ratio stays, at the cost of load on the
summing node. Three sizes were run on the schematic stage (`signoff sim` of the refresh bench at
typ through copies of the cells; the schematic stage without wire loads gives 55.18 dB):

| Attempt | Cc, each Ccm | Gate node | Input-referred noise | SNDR estimate |
|---|---|---|---|---|
| 1 | 1.0 pF, 0.6 pF | 2.26 pF | 0.41 mV | 56.42 dB |
| 2 | 1.5 pF, 0.9 pF | 3.37 pF | 0.37 mV | 56.86 dB |
| 3 | 2.0 pF, 1.2 pF | 4.38 pF | 0.36 mV | 57.05 dB |

Only the third reaches 57 dB, on the schematic stage, which reads 0.24 dB better than the extracted
one. Its larger Cc loads the summing node, and the gain of the later cycles fell from 1.962 to
1.940 in that run, while the drawn stage already misses its settling budget. None of the three is
built into the layout, and the row `refresh_sndr_estimate` stands in signoff/pending with the
three attempts. A refresh that does not sample a new difference at all (an amplifier that stores
its own offset on the top plates while a set tracks) is the change that would remove the term,
and it needs the amplifier free in the tracking phase, which the cyclic stage does not have.
