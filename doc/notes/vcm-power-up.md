# VCMQ still rising when settle mode ended

## What failed

The first power_up run from zero state with the new settle timer (tt, +200 fF, schematic, 0.8 ms)
ended with OUT - VCM at 0.297 V instead of about 0.72 V, so the bench printed no figure. Settle mode
ended at 212 us, and the CSA's carrier centre then drifted to 0.40 V above VCMQ and stayed there. The
gain stage clipped on that side of the carrier.

## Cause

VCMQ comes from the reference divider through RQ (about 1 MOhm) into CQ (56 pF), a 56 us time
constant chosen for its noise at the carrier. From zero state it had reached only 1.594 V at 200 us
and 1.640 V at 300 us. Once settle mode ends, the pseudo-resistor holds the charge on Cf, and MASS
follows VCMQ through the loop, so every later millivolt of VCMQ moves the CSA output by
(Cf + C1 + C2 + Cp)/Cf, about 8 mV. The 56 mV that VCMQ still had to go became the 0.4 V offset.

## Fix

A transmission gate (MQN, MQP) across RQ, driven by SETTLE through its own inverter, ties VCMQ to the
divider during settle mode. The divider's 30 kOhm then charges CQ with a 1.7 us time constant, and
the gate opens when settle mode ends, long after VCMQ has settled. hacro_vcm gains a SETTLE input for
this; in normal mode the gate is off and RQ and CQ filter as before. In the same power_up run VCMQ
was at 1.6500 V by 50 us, and the channel came up in 0.369 ms (schematic, tt).

The CSA's carrier still leaves settle mode about 26 mV off centre, because SETTLE falls when a packet
lands, early in a half period, while the settle-mode carrier droops. That is finding T1 of the settle
timer's review (doc/design_review.rst).
