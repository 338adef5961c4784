# Logic over its cell budget

## What failed

The first complete fercal_digital synthesised to 9,927 cells in the stock sky130hd flow against
a budget of 8,000. The LMS engine alone took about 2,800 cells and each 16 x 16 multiplier about
770.

## Why

The engine ran its own normalisation on all six multipliers (five squares, a two-step Newton
reciprocal, two partial products per coefficient update), so every multiplier input had three or
four sources, and the flow builds every adder as a fast prefix adder. The full multipliers kept
partial-product bits far below the result's LSB.

## Fix

The partial-product bits below column 12 (column 8 in the first multiplier) are left out and a
constant adds their mean, the recursion is Q2.12, the LMS engine reuses the filter's own operand
paths for its reverse steps, the power, the reciprocal and the five updates run one at a time on
one multiplier, 1/power comes from a 16-entry table, and the accumulators and the update, which
are off the long paths, use ripple-carry sums. The same flow then gives 7,828 cells. A column of
14 in every multiplier saved 800 more cells but biased small products (alpha3 times x) enough to
move the trained alpha3 by 0.01, which tests/test_rtl_lms.py caught.
