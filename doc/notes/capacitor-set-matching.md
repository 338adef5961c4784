# Gain of capacitor set A against set B

The stage amplifies on set A in odd clocks and on set B in even ones, and the correction filter
has one inverse map for both. Whatever gain differs between the two sets therefore stays in the
calibrated code. The capmatch bench measures that difference with 30 fixed-seed mismatch samples.

## The kit's mismatch model

Both model trees of the PDK give cap_mim_m3_1 a mismatch term. In libs.tech/ngspice (which
includes the model from libs.ref/sky130_fd_pr/spice) the capacitance varies by 2.8% um over the
square root of its area, and in the combined continuous models of libs.tech/combined, which the
sign-off simulates, by 0.47% um (sw_mm_cmim). For the 11 x 11 um unit of the array that is 0.25%
against 0.042%. With the combined models a 1 pF capacitor of four units varies by 0.021%, and
Cs/Cf of set A differs from that of set B by 0.030% (sigma), so their stage gains 1 + Cs/Cf
differ by about 150 ppm. The ngspice tree would make it six times as much.

## How the bench measures it

The stage runs twenty clocks of the converter's pattern with the decisions forced. In every even
clock both sets track OUT while the reset holds it at VCMO, so each amplify phase starts from a
zero sample, and the sub-DAC step at d = 2 and d = 0 gives Cs/Cf of the amplifying set (residues
of about -0.3 and +0.3 V). The sets take turns as A B B A at d = 2 and B A A B at d = 0, after one
amplify phase each at d = 1, and the CMFB gates are refreshed in every idle clock. The output
common mode and VBP drift for several clocks after the operating point, and with A and B simply
alternating and one refresh, typ sample 26 showed 0.32 LSB against 0.17 LSB now.

The switches are the sampler's transmission gates driven from the bench, because the sampler's
drivers and delay lines made a run 2.3 times as long. With reltol 1e-4 and 2 ns steps the result
is within 3 ppm of a run with 0.1 ns steps. A run takes 19 s of CPU.

The figure is the relative gain difference times the 0.3 V full scale of the stage input, in LSB.
In a model of two ideal sets converting the residue bench's levels, a joint cubic fit over every
cycle leaves 0.23 times this figure as rms residual. The bound of 0.2 LSB therefore costs a joint
fit at most 0.046 LSB rms, which in quadrature is 2.4% of its 0.3 LSB budget.

## Results

| Corner | Sigma of the difference | Largest figure | Largest offset difference |
|---|---|---|---|
| typ | 195 ppm | 0.175 LSB (sample 26) | 0.089 LSB |
| slow_cold | 398 ppm | 0.424 LSB (sample 26) | 0.097 LSB |
| fast_hot | 155 ppm | 0.095 LSB (sample 29) | 0.117 LSB |

Sigma is that of the 30 signed differences, the figure is in the units of the bound, and the
offset difference is referred to the stage input like the figure.

The bound is missed at slow_cold in samples 26, 28 and 27 (0.424, 0.238 and 0.218 LSB). In these,
and in typ sample 26, the stage has not settled at the end of the amplify phase: the residue
still moves by 16 to 32 mV over the last 10 ns, and the stage gain is 1.76 to 1.93 against 1.97
to 1.99 in the samples that settle. In typ sample 26, VBP is 0.66 V at the end of the amplify
phase against 0.525 V without mismatch, and the output common mode 0.49 V against 0.547 V, so
one output falls to 0.35 V at a residue of -0.28 V, below the 0.40 V floor of the swing. Every
sample whose residue moves by less than 10 mV in the last 10 ns stays under 0.1 LSB at every
corner. The miss comes from the stage's settling under mismatch, which the set difference makes
visible.
