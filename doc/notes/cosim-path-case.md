# The sequencer could not be loaded from a path with capitals

## What failed

Residue runs from a worktree named /work/wC ended with no decisions.txt, so the bench failed.
The ngspice log said `/work/wc/build/rtl/fercal_seq_cosim.vvp: Unable to open input file`, and
the XSPICE sequencer had no inputs or outputs.

## Cause

ngspice lowercases the deck's text, the file name in d_cosim's `sim_args` included, so the
Icarus image is looked for under a path that does not exist. The same runs from a lower-case path
(/work/wc) converted normally.

## Fix

`make deps`, which every target that simulates runs first, stops with an error when the
checkout's path holds capitals, and the README says so. A path that ngspice keeps as written
was not found.
