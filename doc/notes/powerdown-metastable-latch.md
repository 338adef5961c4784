# Power-down current of 90 uA under Gear integration

## What failed

Once the whole-circuit decks integrated with Gear's method (see the note on comparators that keep
their last decision), the wake bench at fast_hot measured 90.6 uA of power-down current, with DVDD
at 1.98 V and at 1.62 V alike (CI run of commit c3b5299). The trapezoidal rule had given 0.095 uA
on the same circuit.

## Why

The operating point put both comparators' NAND SR latches at their metastable point, all four
outputs at 0.82 V, where the NAND gates conduct from AVDD to ground. With the trapezoidal rule the
current fell to 0.095 uA within 100 ns, because its ringing knocks the latches off that point. A
damped method does not, and both Gear and a damped trapezoidal rule (`xmu=0.4`) held 90.6 uA for
the whole microsecond of power-down. In silicon the latches settle from noise in nanoseconds, so
this is a bench fault and not a circuit one.

## Fix

The wake bench starts both latch outputs at 0 V with `.ic`. A 1 us power-down run at fast_hot
with Gear's method and that `.ic` then gives 0.094 uA. The convert and residue decks measure no
current before the first conversion, and the first evaluation sets the latches there.
