# CSA carrier off centre

## What failed

In the transfer runs at ss_cold (+200 and -200 fF) the CSA output swung from 1.404 to 1.842 V about
1.623 V, while MASS and VCMQ sat at 1.499 V. The carrier was 123 mV high in both runs, from the first
carrier edge on. The gain stage then reached its top at 2.351 V, the top of the carrier clipped and
the slope fell to 2.831 mV/fF. At tt the carrier was centred within 5 mV.

## Cause

The channel benches solve their operating point with the CSA's nodes held by .ic at the values of
its own block run (records/op_csa.sp, see the note Channel operating point). That run fed the
CSA an ideal 10 uA, but hacro_bias gives 7.23 uA at ss_cold, 10.08 uA at tt and 14.04 uA at ff_hot. When the
transient releases the held nodes, TAIL and the fold nodes move to the levels of the real bias. The
input pair's gate capacitance couples the TAIL step onto MASS, and the loop answers by moving OUT by
that charge over Cf. Only the pseudo-resistor can take the charge away again, with a time constant
of about 0.1 s when cold. At tt the two currents agree, which is why the carrier was centred there.

The CSA alone with its sensor and the gain stage shows the same (check decks at ss_cold, schematic,
not kept). Held at its 10 uA values and run on 7.23 uA, the carrier sits 129 mV high from the first
period on. Held at values of its own bias, it sits within 0.4 mV of VCMQ.

The other two suspects were cleared. The normal-mode gate bias at -40 C gives 181 GOhm, and the
settle chain is not involved once SETTLE is low. Rectification by the pseudo-resistor is real, but
it pushes the carrier down, not up, and far too slowly to show in 30 us (next section).

## Fix of the operating point

op_csa and op_gain now take IB from hacro_bias and VCMQ from hacro_vcm, as in the channel, so the
held values are those that the channel itself settles to. The operating-point files must be written
again (make nodesets) after this change.

## Results on the channel

The transfer bench after both fixes, with the gain stage of the note Gain stage output room and operating-point
files written again. The centre is the mean of the CSA output less VCMQ over whole carrier periods,
read from a copy of the transfer deck that also saves the CSA output and VCMQ. The first two
columns of the centre are for +200 fF, the last two for -200 fF.

| Corner | S, mV/fF | Centre 14 to 22 us | Centre 22 to 30 us | Centre 14 to 22 us | Centre 22 to 30 us | CSA output, V | Gain output, V |
|---|---|---|---|---|---|---|---|
| ss_cold, before | 2.831 | | +123 mV | | +123 mV | 1.404 to 1.842 | to 2.351, clipped |
| ss_cold | 3.274 | +2.4 mV | +3.2 mV | +1.6 mV | +2.6 mV | 1.262 to 1.743 | 0.831 to 2.190 |
| tt | 3.598 | +3.5 mV | +4.5 mV | +2.6 mV | +3.9 mV | 1.394 to 1.913 | 0.915 to 2.418 |
| ff_hot | 3.994 | +4.2 mV | +5.7 mV | +3.2 mV | +5.1 mV | 1.521 to 2.089 | 0.985 to 2.661 |

All figures are from the schematic. The slow rise of the centre is the charge that X draws from MASS
on its way to its level (see below). At ff_hot the slope is still above the window, because Cf is
10% low there and the gain stage's fine segment is not trimmed yet.

At ss_cold the channel bench now gives a tracking error of 11.64% (11.87% before) and the step bench
a settling time of 0.2995 ms (0.2985 ms before), both from the schematic.

## Rectification in normal mode

The common gate G of MRA and MRB follows X through the follower MF, and both wells sit at X. With
only its own few femtofarads, X cannot follow the 250 kHz carrier through hundreds of gigaohms, so
it stays at DC. Each half then conducts exponentially while its outer terminal is above X and only
a small, saturated current while it is below. With a full-scale carrier across it, the pseudo-resistor
therefore pumps charge, and the DC servo settles where the top of the carrier meets VCMQ.

We forced a carrier of 0.24 V amplitude about VCMQ + c across the pseudo-resistor, with MASS held at
VCMQ, and read the DC current into MASS once X had settled (check deck, schematic, not kept).

| c | ff_hot, pA into MASS | ss_cold, pA into MASS |
|---|---|---|
| 0 | 9.4 | 1.4 |
| -0.10 V | 8.7 | 1.3 |
| -0.15 V | 6.0 | 1.1 |
| -0.20 V | -0.6 | 0.06 |
| -0.24 V | -5.7 | -0.8 |

So at full scale the carrier settles about 0.2 V below VCMQ, with an initial drift of 21 mV/ms at
ff_hot and 2.6 mV/ms at ss_cold. The gain stage's centre would then sit 0.6 V low and its bottom
clips at ss_cold. The channel benches are too short to see this, but the product would after some
milliseconds at a large tilt.

## Fix of the rectification

Two small cap_cmim now tie X to the carrier: CXO (100 fF) from X to OUT and CXG (95 fF) from X to VSS.
X then swings with half of the carrier, and G follows X through MF and the normal chain. Each half
sees the same half carrier in opposite phase, so their pumped currents cancel. X settles about
0.1 V above the midpoint, which costs nothing. CXG is 5 fF smaller than CXO because that is what X
carries on its own (wells, MF gate and the halves' gates, most of it bootstrapped).

The capacitors do not touch MASS, so they leave the gain alone to first order (a check run at tt with
0.5 pF capacitors moved the carrier amplitude by 0.04%). OUT carries about 50 fF more, and the CSA's
phase margin went from 96.8 to 96.7 degrees at tt, 105.7 to 105.6 at ss_cold and 91.1 to 91.0 at
ff_hot (csa_loop, schematic). The input noise at the carrier stays at 3.57 nV/rtHz (csa_open, tt).
Since CXO and CXG are nearly equal, the zero of CXO cancels the pole that X adds to the
pseudo-resistor's DC servo, so the servo stays first order in both modes.

The residue comes from the charge that X needs to reach its new level after a change of amplitude.
Half of it is drawn from MASS, so a full-scale step moves the centre up by about 11 mV at ss_cold
over a millisecond, and the servo then takes it back. Larger capacitors would hold X more exactly
but need more charge. The check runs below (schematic, CSA with sensor and gain stage at ss_cold,
normal mode, dC from 0 to 200 fF in 4 us) show the choice. The last column is where the
forced-carrier check deck finds zero current into MASS with X at its own equilibrium.

| Capacitors on X | Centre after 0.1 ms | After 1.5 ms | Where it settles, ss_cold | ff_hot |
|---|---|---|---|---|
| none | -0.9 mV | -3.5 mV, falling | about -0.2 V | about -0.2 V |
| 0.5 pF on each side | +11.7 mV | +29.4 mV, rising | -4.3 mV | -1.8 mV |
| 100 and 95 fF | +6.1 mV | +11.2 mV, flat | -3.6 mV | -0.1 mV |

The same run at ff_hot with 100 and 95 fF peaks at +14.5 mV about 0.5 ms after the step and is
falling again by 1.5 ms (+12.7 mV). At the gain stage's output this is about 45 mV, well inside its
room.

The bench csa_pseudo_r prints how closely X and G follow the forced carrier. X should swing by half
of it and G by as much as X.

| Figure (csa_pseudo_r, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| x_follow | 0.502 | 0.499 | 0.501 |
| g_follow | 0.995 | 0.983 | 0.996 |
| r_full_scale_gohm (0.24 V across) | 53.1 | 169.8 | 24.9 |
| r_normal_gohm (0.3 V across) | 65.5 | 180.8 | 30.9 |
| r_settle_mohm | 13.3 | 17.3 | 11.4 |
| recentre_us | 9.5 | 11.2 | 8.6 |
| pair_margin_mv | 1093 | 1104 | 1067 |
| tail_margin_mv | 733 | 533 | 918 |

The resistance with the full-scale carrier across it is the DC value at 0.24 V, the smaller of the
two polarities, and the specification asks for at least 100 MOhm hot. The pair and tail margins are
drain-source voltage less saturation voltage of the worst input device and of MT, on the channel's
own bias with MASS at VCMQ.
