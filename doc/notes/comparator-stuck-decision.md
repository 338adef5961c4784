# A comparator keeps its last decision now and then

## What failed

In the CI run of commit aaaaebc, one conversion at slow_cold and one at fast_hot ran away to a
1.26 V residue. In both, a comparator kept the decision of the cycle before on a residue far from
its threshold:

| Corner | Conversion | Cycle | Residue | Decision taken | Expected |
|---|---|---|---|---|---|
| slow_cold | 8 (x = 0.0625) | 2 | -249 mV | 1 (lo still high) | 0 |
| fast_hot | 15 (x = 0.9375) | 6 | +92 mV | 0 (hi and lo still low) | 2 |

After the amplifier and CMFB changes of the notes on settling and on the NMOS gates, the same
thing happened at typical: in a 2-conversion run (x = -0.9375, then -0.8125) conversion 1 took
d7 = 2 on a residue of -108 mV, where d6 had been 2.

## Why

The comparators are right and the simulator is wrong. With the internal nodes of both comparators
saved, both decided d7 = 0 within 0.6 ns of the clock edge (P low, Q high), and then, about 17 ns
later, P and Q of both comparators swapped in a single time step of 1.6 ns, the step in which the
sampler's release moved their inputs by 10 to 30 mV of common mode. From then on every node of the
two latches alternated by 10 to 20 mV from one step to the next, which is the ringing of
trapezoidal integration on a stiff node. A latched StrongARM with its nodes at the rails cannot
flip on a few tens of millivolts, and the SR latch simply followed the wrong P and Q.

## Fix

The whole-circuit decks (convert, wake, residue) integrate with Gear's method (`method=gear`),
which does not ring. The circuit was not changed for this.

A slightly damped trapezoidal rule (`xmu=0.4`) was tried first. It cured the 2-conversion run and
the 24-conversion convert bench at typical (0.135 LSB on the sine samples, 0.52 LSB on the
held-out staircase levels, 4.6 mV of common-mode spread), but at slow_cold and fast_hot a few
conversions still ran away (43.9 and 30.6 LSB, 223 and 275 mV). With Gear's method the first ten
conversions of the same staircase at both corners ran without a runaway, where the damped runs
had run away in conversions 3, 4 and 5. Gear's method takes about twice as long.

A comparator whose evaluation ends 7 to 9 ns after the edge, before the release, was tried too,
with the undamped trapezoidal rule. It ran away in more conversions, not fewer, and was dropped.
