# LMS diverged after its first update

## What failed

tests/test_rtl_lms.py (then a scratch run of benches/fercal_lms_tb.sv) trained the engine on a
staircase of a stage with gain 1.89. The first update matched fercal/lms.py to five digits, and
from the second one the coefficients ran away, alpha2 to -0.9994 after 40 passes.

## Why

The Horner sum added the coefficient as {alpha2, 1'b1}, half an LSB below it. A concatenation is
unsigned, so the cast to 19 bits zero-extended it, and any negative alpha2 became a large
positive term. The nominal alpha2 of 0 hid it until the first update made alpha2 negative.

## Fix

The concatenation is cast with signed'() before it is widened. The engine then follows
fercal/lms.py update by update.
