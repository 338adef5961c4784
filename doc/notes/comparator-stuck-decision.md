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

The whole-circuit decks (convert, wake, residue) set `option xmu=0.4`, which damps trapezoidal
integration slightly. The same 2-conversion run then took d7 = 0 and converted both samples
without a runaway, and so did a run with Gear integration (`method=gear`), which took twice as
long. The circuit was not changed for this.

A comparator whose evaluation ends 7 to 9 ns after the edge, before the release, was tried as
well. In the whole circuit it made more runaways, not fewer, and it was dropped.
