# Residue amplifier short of current and of M1 headroom at slow_cold

## What failed

The stage settled to 5.58, 6.96 and 7.86 time constants at slow_cold, typ and fast_hot on the
schematic stage without wire loads, against the 10 of the stage_settling row, and residue_fit was
0.302 LSB at slow_cold against 0.3. The settling runs were `signoff sim CONFIG stage_settle
--corner NAME` on commit b33772d, with CONFIG a copy of signoff/fercal_stage.toml without its
layout key.

## Why

At slow_cold the settling error of the set A residue halves every 5 ns through the whole amplify
phase, so the stage settles as one pole of 7.2 ns and is short of transconductance. The NMOS gate
follows 41% of the summing-node signal (differential GN against differential SUM in the same run),
so the two devices give about 0.75 + 0.41 x 2.0 = 1.57 mS per side. That agrees with the DC gain of
180 from SUM to OUT seen at the end of the phase.

A sweep that searched SUM for OUT at 0.40, 0.55 and 0.70 V at slow_cold (GN held at VBN) showed
which device runs out of room. M1 carried 98 uA at a Vdsat of 0.23 V, and VCP at 0.226 V put XP at
1.316 to 1.340 V, which left M1 0.077, 0.064 and 0.050 V beyond its Vdsat at the three points. Its
output conductance rose from 31.6 to 43.0 uS towards the top of the swing, so M1 was close to
triode exactly where the residue is largest. At the bottom of the swing M3's conductance rose from
101 to 119 uS, and the output resistance of the half fell from 116 to 105 kOhm.

## Fix

All of it is in fercal_bias, so the stage as drawn is unchanged.

| Change | Effect |
|---|---|
| VBP replica: seven sink units in every slice instead of five | 1.4 times the amplifier current (119 to 162 uA per side at typical) |
| VBN replica: four source units in every slice, M3 and M4 replicas 1.09/0.15 and 2.16/0.3 (were 1.14 and 2.27) | GN asks for the same current as VBP |
| VCP branch (and its boost copy): MD 0.42/0.9 instead of 0.42/0.6, four sink units instead of three | VCP falls to about 0.09 V at slow_cold, XP to 1.23 V, and M1 keeps about 0.1 V beyond its Vdsat at the top of the swing |
| HOLD discharged by two units instead of one | see below |

The bias core was rebuilt in the same change (see the note on the bias core's mismatch), and the
start-up then took longer. With one unit discharging HOLD, the boost ended on the slow ramp of HOLD
at about 0.49 us after enable instead of on the boost input at 0.4 us. That release kicked VBP up
by 10 mV, which VBP's 6 pF of load recovers with about 140 ns, and bias_start gave 0.73 us at
slow_cold against 0.5 us. With two units the boost ends on the boost input again, the kick is
0.9 mV and bias_start gives 0.31 us at slow_cold.

## Results

The same headroom sweep at slow_cold now gives M1 143 uA at a Vdsat of 0.27 V, XP at 1.233 and
1.246 V for OUT at 0.40 and 0.55 V, and M1 0.116 and 0.103 V beyond its Vdsat. The low end of the
swing is now set by the NMOS side: YP sits at 0.14 V, M4 only 0.07 V beyond its Vdsat, and M3's
conductance rises from 135 to 161 uS between OUT at 0.55 and 0.40 V.

| Figure | Corner | Before | After |
|---|---|---|---|
| stage_settle, schematic without wire loads | slow_cold | 5.58 | 7.24 |
| | typ | 6.96 | 8.16 |
| | fast_hot | 7.86 | 8.49 |
| stage_settle, extracted | slow_cold | 4.71 | 6.05 |
| | typ | 5.81 | 6.87 |
| | fast_hot | 6.65 | 7.38 |
| Amplifier current per side (bias_start) | typ | 119 uA | 162 uA |
| Bias current (bias_start) | typ | 28 uA | 44 uA |
| Amplifier loop, unity gain and loop gain (loops) | slow_cold | 23.7 MHz, 38.1 dB | 30.1 MHz, 37.6 dB |
| | fast_hot | 29.1 MHz, 33.4 dB | 30.9 MHz, 30.3 dB |
| bias_start | slow_cold, typ, fast_hot | | 0.31, 0.21, 0.16 us |
| wake_time | slow_cold | 1.417 us | 1.417 us |
| | fast_hot | 1.417 us | 1.417 us |
| residue_fit, schematic | slow_cold | 0.302 LSB | 0.044 LSB |
| | typ | 0.050 LSB | 0.014 LSB |
| | fast_hot | 0.012 LSB | 0.009 LSB |
| residue_joint_fit, schematic | slow_cold | 0.245 LSB | 0.048 LSB |
| | typ | 0.053 LSB | 0.016 LSB |
| | fast_hot | 0.014 LSB | 0.015 LSB |

Phase margins stay above 92 degrees. The runs after the change are `signoff sim` on the working
tree of branch amp before its commit, stage_settle through the same copy without the layout key
(schematic) and signoff/fercal_stage.toml (extracted), the others through signoff/fercal.toml. The
residue and wake runs were made from a copy of that working tree at a path in lower case, because
ngspice turns the sequencer's d_cosim path into lower case and a path with capitals is then not
found. The figures before are from commit b33772d (schematic settling and currents) and from the
CI runs that the project's open items name.

Amplifier and bias draw 0.18 mW more at typical (bias_start currents times 1.8 V), so analog power
should come to about 0.72 mW against the specification's 0.8 mW. The convert bench, which gives
the row's figure, was not run again.

Settling still misses the plan's 10 time constants. The stage would need about 1.4 times its
transconductance at slow_cold, and the current for that does not fit in the power budget. At ss,
1.8 V and 105 C the schematic stage settles to only 5.80 time constants, because the current of
the beta multiplier still follows the mobility through the triode resistor XMR.
