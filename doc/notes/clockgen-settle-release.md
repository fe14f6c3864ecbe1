# Settle mode released at mid half period

## What failed

In settle mode the pseudo-resistor is low enough that the CSA's carrier droops within each half
period, from about 272 mV to 204 mV at +200 fF and tt (time constant about 7 us). When SETTLE
falls, the pseudo-resistor opens and the carrier keeps its full 480 mV peak to peak from whatever
level it had at that moment. SETTLE fell when a charge packet tripped the count detector, just
after a plate edge, where the level is still near its peak. In the power_up bench at tt
(schematic) the carrier ended 31 mV off centre (-17 mV at ss_cold, -50 mV at ff_hot), and only the
normal-mode pseudo-resistor could take that away, over tens of milliseconds hot and seconds cold.

## Fix

The carrier is centred if the release falls where the drooping level equals half the edge step,
which for a droop of this size is a little under a quarter period after the edge. The detector's
output now reaches the SETTLE driver through an RC of the same rppd as the blanking delay and a
cap_cmim (Rrel, Crel), so SETTLE falls later in the same half period. Delaying only the release
leaves the count and the power-on reset as they were.

## Trials

Each trial is the power_up bench (10 us supply ramp from zero state, +200 fF held, 0.6 ms),
schematic. The centre is `carrier_centre_mv` at the end of the record.

| Crel | Delay to the SETTLE trip | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| none | | -31 mV | -17 mV | -50 mV |
| 2 pF | about 0.4 us | -12.1 mV | not run | not run |
| 3.5 pF | about 0.7 us | -0.8 mV | not run | +9.1 mV |
| 2.9 pF | about 0.6 us | -5.0 mV | -0.2 mV | +0.6 mV |

We keep 2.9 pF (44 by 44 um). power_up itself stays at 0.370, 0.462 and 0.267 ms. The release is
a one-time event after power-up, so the extra RC costs no time points in the channel's records.
