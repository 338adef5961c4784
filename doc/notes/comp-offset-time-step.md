# Comparator threshold search and its time step

## What failed

`signoff sim signoff/fercal.toml comp_offset --corner fast_hot --samples 0` stopped with "no flip
within the evaluation at 1 mV overdrive", with the present comparator and with older ones. The
bench was at fault, not the comparator. Its bisection ran with 50 ps steps and found 76.35 mV at
the residue common mode, while 20 ps and 5 ps steps both gave 75.04 mV. The delay test then
applied 75.35 mV after a high decision, which is above the true threshold, so the latch decided
high again and outn never rose. With 5 ps steps the search gives the same threshold whether the
latch last decided high or low, so the comparator has no memory to speak of.

Away from the residue common mode 20 ps is not enough either. At the input common mode (fast_hot,
no mismatch) the threshold was 74.47 mV with 20 ps steps and 73.68 to 73.74 mV with 10, 5 and
2 ps steps.

## Fix

Every transient of comp_offset now runs with 10 ps steps. To pay for that, each threshold probe
starts from the reset operating point and reads the sign of the latch 2.5 ns after the clock
edge, and the hi and lo instances are bisected in the same transients. Starting from the
operating point gives the same thresholds as a probe after a full 12 MHz evaluation and reset:

| Corner | Threshold at 0.40 V, short probe | After a 12 MHz evaluation and reset |
|---|---|---|
| typ | 65.49 mV | 65.49 mV |
| slow_cold | 42.06 mV | 42.06 mV |
| fast_hot | 73.74 mV | 73.74 mV |

The decision time and supply current now come from one transient with three evaluations (preset,
1 mV above, 1 mV below the threshold). Its clock has a 3 ns first pulse and 6 to 7 ns halves
after it, and the supply current of a 12 MHz clock is the charge of one short clock plus the
leakage of the longer halves. Both figures agree with the old bench (supply 4.80 against
4.80 uA at fast_hot, decision 2.05 against 2.05 ns at slow_cold). A sample now takes 8 to 10 s of
CPU instead of 37 s.

## First-cycle margin with mismatch

The bench now bisects the hi and lo instances at both common modes. In the first cycle the
stage has a gain of 1, so the first residue stays within +-0.30 V as long as the hi threshold at
the input common mode lies between 0 and 300 mV and the lo threshold between -300 and 0 mV.
first_margin_mv is the distance of the worse of the two from the nearer edge. With 30 samples:

| Corner | Offset sigma, hi and lo | hi at 0.40 V | lo at 0.40 V | Smallest margin |
|---|---|---|---|---|
| typ | 8.3 and 7.3 mV | 49.3 to 80.0 mV | -79.7 to -53.4 mV | 49.3 mV |
| slow_cold | 7.4 and 7.7 mV | 31.1 to 51.9 mV | -55.1 to -30.8 mV | 30.8 mV |
| fast_hot | 11.8 and 9.2 mV | 47.8 to 94.1 mV | -94.7 to -53.7 mV | 47.8 mV |

The margin stays above 15 mV at every corner, so the reference pair need not be switched to
centre the first-cycle thresholds.
