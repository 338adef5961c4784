### No operating point at ff_cold (switch_resistance, amp_phase_margin, cmfb_phase_margin)

At ff and -40 C the DC operating point is hard to find in every bench that holds fercal_bias, and
in no other. In the switch bench every DC point needed dynamic gmin stepping, and at ff_cold each
one took about five times as long as at ff and 105 C. The run was stopped at its 30 minutes after
24 of its 40 sweeps, and the worst switch among those 24 was 0.096 kOhm. In the loop bench, 38 of
the 46 operating points failed dynamic gmin, true gmin and source stepping, and 23 of them ended
as transient operating points. Those are not DC solutions. The two halves of the symmetric stage
came out 21 mV apart at SUM, and GNP sat about 70 mV below VBN, to which a 1e12 H inductor ties it
at DC. The search for SUM therefore could not bring OUT to 0.55 V, and the bench printed no
margin.

The same bias block starts up within 0.143 us at ff_cold in the start-up bench, and the
comparator bench, which has no bias block, ran normally there. We take the cause to be the DC
solution of fercal_bias at ff and -40 C, most likely the beta multiplier (XMC1 to XMC7 with the
triode resistor XMR) and its weak start-up pull-up XMS1 (0.42/20), which leave Newton near the
zero-current state. An operating point of fercal_bias alone at ff_cold was not run, so this is
not confirmed. Until it is, the three figures at ff_cold are missing, and not known to be met.

### Comparator

The comparator decided at every crossing, and its nominal offset is the bisection's last step
(0.049 mV) everywhere. At the first-cycle common mode its threshold falls from 75 mV to 41.9 mV at
ss_cold_1v62 and to 57.2 mV at ss_cold_passives_low. The note on the comparator threshold explains
why that is harmless in the first cycle. The sign-off's fast_hot corner is not one of the
crossings and was not run here.
