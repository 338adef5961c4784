# Retention check passed on unknown values

## What failed

A garbled write after training reported every register's expected value as xxxx. The retention
check before it, which compares the registers before and after power-down, had passed.

## Why

The testbench read the registers into slices of a packed array passed as a task output, which
Icarus left unknown. x !== x is false, so the retention comparison could not fail.

## Fix

Each register is read into a plain variable and then copied into the array. The retention check
and the garbled-command check now compare real values.
