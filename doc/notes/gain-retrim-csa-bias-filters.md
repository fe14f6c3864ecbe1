# Sensitivity over the window at ff_hot after the CSA's bias filters

## What failed

After the RC filters went onto the CSA's bias lines, the transfer bench gave 3.5731 mV/fF at tt,
3.2506 at ss_cold and 3.9659 at ff_hot (schematic). The ff_hot figure is over the specification's
3.96 mV/fF, so the sensitivity row failed, and the planted faults aimed at that row could catch
nothing.

## Cause

The CI run of the revision before the filters gave 3.5665, 3.2452 and 3.9579 mV/fF, so the filters
raised S by 0.17 to 0.20% at every corner, and S at tt already stood 0.07% above its trim target of
3.564 mV/fF. The Cf corners leave less than 0.1% of room above and below that target, so ff_hot
went out.

## Fix

R2F was trimmed again, together with the larger resistors of the note Gain stage: R2/R1 mismatch
over its budget. At 44 um wide it is 16.76 um long, and the transfer bench now gives 3.5640 mV/fF at
tt, 3.2422 at ss_cold and 3.9559 at ff_hot (schematic). Every later change to the CSA's gain or to
Cf calls for the same check at all three corners.
