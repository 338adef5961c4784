# An overdriven frame moves the next frame's first residue

## What failed

The edges bench at slow_cold (`signoff sim signoff/dev_edges.toml edges --corner slow_cold` on
commit 8a6d386, which had inputs at codes 5 and 1017 near the ends) gave an in-range error of
4.19 LSB. The two worst inputs were the two that follow an input 5% beyond full scale:

| Conversion | Input | Previous input | Error | First residue | Expected |
|---|---|---|---|---|---|
| 10 | code 513 | +1.05 | +3.66 LSB | +6.8 mV | about +1 mV |
| 12 | code 1017 | -1.05 | -4.19 LSB | +281.8 mV | about +287 mV |

The same inputs after an in-range one were within 0.6 LSB. At typical the same two conversions
were off by +0.43 and -0.95 LSB, with the same signs. Rebuilding each cycle's input from the
saved residues put nearly all of the error in the first cycle.

## Why

In clock 0 only set A is switched, to sample the input. Set B floats with the residue it sampled
at the end of clock 11, and in clock 1 it is connected to the output to track it while set A
amplifies. Within the input range that residue is at most 0.3 V differential, but an overdriven
frame leaves up to 1.4 V on it. Its 2 pF per side then kick the output at the start of clock 1,
and the first residue still carries a part of that kick at the end of the phase, most at
slow_cold where the stage settles slowest. The map is memoryless and cannot remove it.

## Fix

The sequencer lets set B track the output in the high half of clock 0 as well. The amplifier is
in reset then, so B's plates are set to VCMO and VBP and every frame starts from the same state.
Set A is not touched, and the extra charge into VBP cancels between the two sides.

A four-conversion deck at slow_cold (inputs +1.05, code 513, -1.05, code 1017; the sequencer
before and after the change, coefficients of the run above) gave:

| Sequencer | First residue, code 513 | Error, code 513 | First residue, code 1017 | Error, code 1017 |
|---|---|---|---|---|
| B floats in clock 0 | +6.6 mV | +3.53 LSB | +281.7 mV | -4.33 LSB |
| B tracks in clock 0 | +1.2 mV | +0.11 LSB | +287.1 mV | -0.83 LSB |

The other whole-circuit benches were run once at slow_cold with the change (`signoff sim
signoff/fercal.toml convert --corner slow_cold` and the same for wake, with the circuit and
sequencer of commit 71632bb). The staircase came out at 0.160 LSB and the sine samples at
0.186 LSB, against 0.578 LSB for the staircase in the CI run of 24e3038, and the wake time stayed
at 1.417 us with a first-conversion error of 0 LSB. The residue common-mode spread grew from
26.9 to 31.0 mV, further over the plan's 20 mV budget.

## What is left

The change does not remove the memory at typical and fast_hot. The edges bench on commit 71632bb
missed its in-range limit at typ with 1.125 LSB and at fast_hot with 1.495 LSB, both at code 1022,
which follows the input at -1.05 (slow_cold 0.611 LSB, same input). The same code after an
in-range input is fine, as a four-conversion deck at typ shows (inputs 0.8125, code 1022, -1.05,
code 1022, coefficients of the edges run at typ):

| Code 1022 after | Residues of cycles 1 to 4 | Error |
|---|---|---|
| x = 0.8125 | +292.9, +281.9, +260.0, +217.0 mV | +0.36 LSB |
| x = -1.05 | +292.0, +279.1, +253.7, +203.8 mV | -1.27 LSB |

The stage's gain is lower through the whole frame after the overdriven one, so this is not set
B's charge alone. A three-conversion deck at typ with the bias lines saved (code 1022, -1.05,
code 1022) shows where it is kept:

| Node | Normal frame | End of the overdriven frame | Next frame, end of clock 1 | Next frame, end of clock 11 |
|---|---|---|---|---|
| VBP | 525 mV | 613 mV | 497 mV | 515 mV |
| VBN | 711 mV | 711 mV | 711 mV | 711 mV |
| Output common mode | 547 mV | 779 mV | 584 mV | 532 mV |

In the overdriven frame the outputs reach the rails (OUTP at 2 mV, OUTN at 1.56 V), so the
residue carries a large common mode. Every set that is connected to VBP afterwards (the tracking
set in each cycle, and now set B in clock 0) puts that common-mode charge onto VBP, which is a
bias line and not a reference. The summing nodes are reset to VBP, so the PMOS current, the
output common mode and the stage's gain follow its error until the bias has recovered, which
takes longer than a frame. The map cannot remove that either.

This is a circuit cause and is not mended here. It can be mended in the stage by stopping the
residue short of the rails, or in the sampler by giving set B's top plates a switch to a
low-impedance level for the clock-0 reset, so that the charge does not go through VBP.

Two later changes moved the figure at typ, both measured at code 1022 after the input at -1.05 on
the extracted stage. A VBP reservoir of 8 pF in place of 2 pF took the error from -1.97 to
-1.35 LSB with the earlier bias, but from -3.69 to -2.75 LSB with the present one, so it was not
kept. The present bias, which gives the amplifier 162 uA per side, made the error larger (-3.69
against -1.97 LSB), while it brought residue_fit and set_gain_match within their limits. These
were `signoff sim` runs of the edges bench at typ on the trees of commits 22ccdac and a71ba98,
and `make signoff` on a71ba98. A mend still has to keep the overdriven frame's common mode off
VBP, for instance by stopping the residue short of the rails.
