# Sampler phases formed from one clock: the comparator latches flip

## What was tried

The sequencer gates the clock into about twenty switch controls, so the order of the switch
events at each edge rests on the skew between routed logic outputs. We tried the usual fix: the
logic sends registered state bits for the clock that has just begun, and the sampler forms every
phase from the clock and those bits. A local chain gives three windows (top plates, held switches,
reset) whose rising edges come 3 to 5 inverter stages after the clock edge, so a state bit that the
logic registers on that edge is always there first, and one release delay sets the falling edges
for every held switch. The comparators evaluate in a window of eight stages from the falling edge
and then return to reset, with the decision held in their SR latches.

That variant (commit c9f927a on a side branch) did not land, and this repository does not hold it.

## What failed

In short convert runs at typical (x = -0.9375 to -0.6875), a comparator's StrongARM decided
correctly within 1 ns and then, several nanoseconds later, P and Q swapped within a single time
step, and the SR latch followed. With the comparators' internal nodes saved:

| Window | Flip seen | Step in which it flipped |
|---|---|---|
| whole low half | hi, conversion 3, cycle 2, on -36 mV | 0.6 ns, 26 ns after the edge, as the reset window closed |
| to halfway to the release | hi and lo, conversion 0, cycle 1 | 5 ns, 10 ns after the edge, as the half delay began to switch |
| eight stages | lo, conversion 0, cycles 4 and 6, on -117 and -157 mV | 0.4 ns, at the start of the window's own falling edge |

Nothing at the comparator inputs moved in those steps. A latched StrongARM with every node at a
rail cannot flip there, so we read this as the simulator: each flip happened in a long step taken
into an edge that the sampler's own inverter chains make. In the converter as it stands, the
edges near the decisions come from the sequencer's bridges, where ngspice places breakpoints and
starts again with short steps.

The same three conversions (x = -0.9375 to -0.6875, typical, 3.7 us, with the eight-stage window)
were run again with other time-step settings. All three converted right with finer steps:

| Truncation tolerance | Step ceiling | Conversions right | ngspice time |
|---|---|---|---|
| `xtrtol=7` | 5 ns | 1 of 3 (runaways in the first two) | about 240 s |
| default | 5 ns | 3 of 3 | 643 s |
| `xtrtol=7` | 0.2 ns | 3 of 3 | 439 s |
| default | 0.1 ns | 3 of 3 | 860 s |

The times are from a machine shared with other runs, so only their ratios mean much.

## Where it stands

The phases are still formed from routed logic outputs, and the skew case stays open in
signoff/pending. A 0.2 ns step ceiling removed the flips in these runs, but would take CI from about 46 minutes
to well over an hour. Comparator nodes that the solver cannot leave in one long step are the next
thing to try, and the whole convert bench must then run at every corner with the state bits 2 ns
apart.
