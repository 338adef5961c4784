### Residue fit with a slow amplifier (residue_fit, residue_joint_fit)

The residue bench ran on signoff's configured netlist, which was then the fercal_stage extracted
by Magic. Its fit misses 0.3 LSB wherever the amplifier is slow, and the first cycle is the worst group in every run. The bias start-up bench prints the
amplifier's current at each crossing, and the loop bench its unity-gain frequency:

| Crossing | Amplifier current (uA) | Unity-gain frequency (MHz) | residue_fit (LSB) |
|---|---|---|---|
| ss_cold_1v98 | 153 | 31.6 | 0.10 |
| tt_cold | 138 | 32.8 | 0.11 |
| ff_cold | 160 | none | 0.10 |
| ff_hot_split | 146 | 29.1 | 0.12 |
| ff_hot_1v62 | 92 | 23.3 | 0.27 |
| tt_hot | 106 | 22.3 | 0.42 |
| ss_cold_1v62 | 82 | 23.7 | 0.50 |
| ss_hot | 92 | 18.7 | 0.90 |
| ss_cold_passives_low | 116 | 33.5 | 0.13 |
| ff_hot_passives_high | 118 | 21.8 | 0.45 |

Between 1.98 V and 1.62 V the amplifier's current falls by almost half at the same process and
temperature, and from -40 C to 105 C the unity-gain frequency falls by a third at 1.8 V. We take
the cause to be the resistor of the beta multiplier in fercal_bias. It is the triode NMOS XMR
(0.42/3.4) with its gate on en_a, which sits at AVDD when the block is enabled, so its resistance
rises as AVDD falls and as the mobility falls with temperature. The multiplier's current, and with
it the amplifier's VBP replica and the current of fercal_amp, then follows the supply and the
mobility instead of holding the stage's gm constant. Where the stage is slowest it has not settled
by the end of the amplify phase. Note that ss_hot (1.8 V, 105 C) misses by more than the
sign-off's slow_cold corner (ss_cold_1v62), and tt_hot and ff_hot_passives_high miss too, so the
three sign-off corners do not cover the worst case of this row. At ff_hot_passives_high the high
capacitors load the stage at the temperature where its current is lowest.

### No operating point at ff_cold (switch_resistance, amp_phase_margin, cmfb_phase_margin)

At ff and -40 C the two benches that solve many DC operating points could not finish. In the
switch bench every DC point needed dynamic gmin stepping, and at ff_cold each one took about five
times as long as at ff and 105 C. The run was stopped at its 30 minutes after 24 of its 40
sweeps, and the worst switch among those 24 was 0.096 kOhm. In the loop bench, 38 of the 46
operating points failed dynamic gmin, true gmin and source stepping, and 23 of them ended as
transient operating points. Those are not DC solutions. The two halves of the symmetric stage
came out 21 mV apart at SUM, and GNP sat about 70 mV below VBN, to which a 1e12 H inductor ties
it at DC. The search for SUM therefore could not bring OUT to 0.55 V, and the bench printed no
margin.

The circuit itself works at ff_cold. The bias starts up within 0.143 us, the comparator decides
normally, and the residue bench found its operating point by dynamic gmin stepping and converted
with a 0.099 LSB fit. A separate operating point of fercal_bias alone at ff_cold (outside `make
crossings`) needed one dynamic gmin stepping and reached VBP 0.414 V at 38.7 uA, the same VBP as
the loop bench's failed points, so the bias block is not what fails. The amplifier draws its
highest current of all crossings there (160 uA), so the stage's DC gain is highest, and we suspect
that the loop bench's operating point, with SUM held by a source and OUT found by bisection, is
then too poorly conditioned for Newton. The slow sweeps of the switch bench are not explained.
Until both benches finish at ff_cold, its three figures are missing and not known to be met. A
rerun of the switch bench there needs about 50 minutes, which the configuration's patience now
allows.

### Comparator

The comparator decided at every crossing, and its nominal offset is the bisection's last step
(0.049 mV) everywhere. At the first-cycle common mode its threshold falls from 75 mV to 41.9 mV at
ss_cold_1v62 and to 57.2 mV at ss_cold_passives_low. Without mismatch that is still 27 mV above
the 15 mV minimum of first_cycle_threshold_margin. The sign-off's fast_hot corner is
not one of the crossings.
