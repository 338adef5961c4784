# Residue stage layout

The residue stage (fercal_stage) is drawn by one Magic Tcl script, layout/fercal_stage.tcl, from
the sky130 device generators of the PDK. Every transistor and MIM capacitor is a generator cell;
the script places them, draws the taps and wells, and wires everything by hand on fixed tracks.
`make layout` runs it in batch and writes build/layout/fercal_stage.gds (with the .mag cells next
to it), and `make layout-picture` draws doc/fercal_stage_layout.png from that GDS.

![fercal_stage layout](fercal_stage_layout.png)

## Floorplan

The block is 229 x 224 um (51,304 um2). The capacitor array fills the lower part. Above it sit the
amplifier and CMFB transistors on the left, a field of vertical metal3 risers, one per net, and a
row with the two Cc and four Ccm capacitors on the right.

The transistors are placed in six rows of one-finger units at a 1.6 um pitch. Each unit's source
and drain run up in metal1 to metal2 buses above the row, and its gate runs down to buses below
it. Every bus ends on its net's riser. From the bottom:

| Row | Devices | Units |
|---|---|---|
| NMOS small | CMFB switches (ABBA), gate clamps, drive and enable inverters | 9 |
| M4 | 40/0.3 per half as 8 units of 5/0.3, ABBA ABBA ABBA ABBA | 16 + 2 dummies |
| M3 | 20/0.15 per half as 4 units of 5/0.15, ABBA ABBA | 8 + 2 dummies |
| M2 | 20/0.15 per half as 4 units of 5/0.15, ABBA ABBA | 8 + 2 dummies |
| M1 | 20/0.5 per half as 4 units of 5/0.5, ABBA ABBA | 8 + 2 dummies |
| PMOS small | CMFB switches (ABBA), summing-node clamps, drive and enable inverters | 9 |

A is the positive half and B the negative one. The NMOS rows sit in a ladder of p-taps on VSS and
the PMOS rows in one n-well with a ladder of n-taps on AVDD, with a tap line between every two
rows, so no diffusion is more than about 9 um from a tap. The dummies at the row ends have gate,
source and drain tied to the row's supply.

The capacitor row holds, from left to right, Cc of the positive half, the four Ccm in the order
GNP, GNN, GNN, GNP (by their top plates), and Cc of the negative half. Top plates leave upwards on
metal4 to metal5 buses, bottom plates downwards on metal3 to metal4 buses.

## Capacitor array

The 32 units of 11 x 11 um sit in 4 rows of 8 at a pitch of 17 x 12.6 um, in a ring of 28 dummy
units whose plates are shorted together and tied to VSS. Each column is split into a lower half
(rows 0 and 1) and an upper half (rows 2 and 3), and each half holds one Cs and one Cf unit of
the same set and side, so the two share a top-plate strap. The plan, top row first:

| Row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| 3 | CSBP | CSBN | CSAN | CSAP | CFAP | CFAN | CFBN | CFBP |
| 2 | CFBP | CFBN | CFAN | CFAP | CSAP | CSAN | CSBN | CSBP |
| 1 | CFAP | CFAN | CFBN | CFBP | CSBP | CSBN | CSAN | CSAP |
| 0 | CSAP | CSAN | CSBN | CSBP | CFBP | CFBN | CFAN | CFAP |

Every capacitor has its centroid in the middle of the array, so a linear gradient cancels in each.
Set B is set A mirrored about the middle row, and the wiring is mirrored with it, so the two sets
see the same gradients and the same wires. Cs and Cf of one set and side also have the same
second moments, so a bowl-shaped gradient leaves Cs/Cf alone.

Bottom plates leave each unit on a metal3 stub to one of two metal2 lines right of its column
(rows 0 and 3 on the inner line, rows 1 and 2 on the outer one) and run to metal3 buses below the
array for the lower halves and above it for the upper halves. Top plates go up to a metal5 strap
over each half-column and on to metal4 buses beyond the bottom-plate buses. Each net's two buses
are joined left of the array, on metal2 for bottom plates and on metal5 for top plates.

The top plates are the summing nodes, so their wiring is kept apart. The top-plate buses run
between grounded metal4 shields and their joins between grounded metal5 shields, tied to VSS at
the right through the dummy ring's tie. Every bus runs the array's full width, and the top-plate
buses are ordered TAP, TBN, TAN, TBP below the array and TBP, TAN, TBN, TAP above it, so each pair
of top plates meets at the same number of strap crossings. The first layout ran the buses side by
side without shields, which coupled the two sets' top plates by up to 20 fF and made the first
cycle depend on the conversion before (see the note on the extracted stage's fit). The
extracted couplings between top plates are now:

| | TAN | TBP | TBN |
|---|---|---|---|
| TAP | 2.26 fF | 3.81 fF | 2.30 fF |
| TAN | | 2.30 fF | 3.86 fF |
| TBP | | | 2.26 fF |

The larger TAP to TBP and TAN to TBN couplings come from the middle of the array, where each
half-column meets its mirror image of the other set.

## Matching of the two halves

Beyond the ABBA orders above, the wiring of the two halves is balanced. Every pair of lines of
the two halves has a quiet line between it (VSS, AVDD, VBN, VCP or VCN), in the capacitor row's
buses, the risers and the transistor buses. This matters most on the NMOS gates, where an
unbalanced coupling from one output is a positive differential feedback (see the note on the
drawn stage's gate coupling). The extracted couplings from the outputs to the gates are:

| Gate | from OUTP | from OUTN |
|---|---|---|
| GNP | 14.5 fF | 14.9 fF |
| GNN | 14.6 fF | 14.3 fF |

The two Cc are single 15.5 um MIMs in the schematic, so they can't share a centroid; they are
placed mirror-symmetric at the two ends of the capacitor row.

## Ports

Every port is a labelled port on metal in the top cell.

| Ports | Layer | Where |
|---|---|---|
| AVDD VSS SUMP SUMN OUTP OUTN VBN VCN VCP init en | metal3 | top end of the net's riser |
| CSAP CFAP CSBP CFBP CSAN CFAN CSBN CFBN | metal3 | bottom-plate bus below the array, left end |
| TAP TBP TAN TBN | metal4 | top-plate bus below the array, left end |

## Results

`signoff run signoff/fercal_stage.toml -j 3` runs DRC, LVS, extraction and the settling bench at
the three corners of the specification, and the planted layout fault.

| Check | Result |
|---|---|
| DRC, KLayout with the PDK's sky130A_mr.drc deck on one thread | 0 errors |
| DRC, Magic drc(full) | 0 errors |
| LVS, Magic and netgen | 60 devices and 23 ports match |
| Area | 51,304 um2 |
| Extracted wiring capacitance (fercal_stage.wiring_fF) | 2,112 fF, of which 173 fF AVDD to VSS |
| Planted fault (one Cs unit of set A drawn as Cf) | caught by LVS |

The settling bench (benches/stage_settle.sp) runs the extracted stage with the sampler, both
comparators and the bias, drives the controls of clock 0 and clock 1 directly, and reads the set
A residue 1 ns before the end of the first amplify phase. The amplify phase is held on for a
further 300 ns to give the settled value in the same run. The figure is ln(step/error), the
number of time constants of an exponential with the same error, against the architecture's
settling budget of 10 time constants.

| Corner | Residue | Error at 40.7 ns | Time constants | Schematic stage |
|---|---|---|---|---|
| typ | 234.7 mV | 0.32 mV | 6.58 | 8.16 |
| slow_cold | 237.3 mV | 0.61 mV | 5.96 | 7.24 |
| fast_hot | 227.9 mV | 0.25 mV | 6.82 | 8.49 |

These come from `signoff run signoff/fercal_stage.toml` on commit a71ba98, and the schematic
column (no wire loads) from the same bench through a copy of that configuration without its
layout key, before the bias rework was merged. The row misses the budget at every corner, and
the schematic stage misses it too, so the shortfall is mostly the amplifier's, and the layout
costs about 1.3 to 1.7 time constants. The settling error is nearly linear in the residue, and the
residue fit rows, which judge what is left after calibration, are met at every corner on the
extracted stage.

`make layout` takes about 5 s, and the whole `signoff run` about 1 min 20 s (52 s of it the
three bench runs side by side).
