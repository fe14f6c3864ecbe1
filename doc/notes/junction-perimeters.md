# Junction perimeters of multi-finger devices

Every MOS in the schematics carries its own ad, as, pd and ps, because the kit's xschem symbols
write none. For many multi-finger devices the perimeters had been entered without the gate-edge
sides of the inner strips. The lpf input pair (600/2.5 um, 20 fingers) had a drain perimeter of
7.6 um, which is only the ends of its ten drain strips, where the kit's own formula gives 607.6 um.
Devices in the bias, clock generator and driver took the inner strips as 0.34 um wide instead of
0.38 um, so their drain areas were about 10% low.

## Fix

Each device now carries the values that the kit's model card computes when none are given: outer
strips 0.34 um and inner strips 0.38 um wide, and each strip's whole outline as its perimeter
(the same as the kit's Magic generator and its extraction, where a shared strip is split between
two fingers). A device with an even number of fingers has all its drain strips inside. 56 devices
changed. The transfer bench at tt gave 3.5713 mV/fF before and after (schematic).
