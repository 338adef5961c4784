# Output codes rounded up more often than down

## What failed

3,000 random decision vectors through the filter, compared with fercal/invmap.py on the same
coefficients, gave 161 codes one above and none one below.

## Why

The code was rounded from x_1 in Q2.12, an eighth of an LSB, so one value in eight lay exactly
on a half code and went up.

## Fix

The code is rounded from the last sum before its own rounding to Q2.12 (Q2.15). The same run
gives 33 codes above and 18 below, and x_1 itself is 0.04 of its LSB above the
floating-point value on average.
