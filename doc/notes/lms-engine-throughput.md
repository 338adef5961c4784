# LMS engine cannot take every conversion

## What failed

The plan had the LMS engine carry the gradient through the recursion on the filter's multipliers
in the half of the frame that the filter leaves free. Counted per update, that needs 36 products
for the forward recursion, 72 for the gradient of x_1 over five coefficients (slope, P_k times
the slope, and P_k times x, x^2 and x^3 for each of twelve steps) and about 12 for the power,
its reciprocal and the updates. Six multipliers give 72 products in a 12-clock frame.

## Why

Forward-mode gradients cost 11 products a step. Carrying them backwards from x_1 costs 6, but the
x_k of the forward pass must be kept, and the total still exceeds one frame.

## Fix

The engine keeps the 11 values x_2 to x_12, runs one reverse step a clock, and then the power
and the updates one at a time, 31 clocks in all. It takes every third conversion, and a tester
holds each training level for three frames (doc/logic.md).
