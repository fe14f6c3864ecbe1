# CSA layout: resistor bodies as floating nodes in the extracted netlist

## What failed

The operating point of `make pex` (layout/pex_op.sp, the CSA in its loop at tt) failed on the
capacitance-only extraction: ngspice reported a singular matrix at a node named after the RFI
meander, gmin and source stepping failed, and the transient start gave up.

## Cause

Magic gives each resistor body a node of its own, and ext2spice writes the body's capacitance on
that node (169 fF to VSS for each filter meander, 1.6 fF for RZ) while the resistor itself is
written between its two ends. The body node touches capacitors alone. With those three nodes
removed the same deck solved in 5 s, at OUT = 1.650 V.

## Fix

`make pex` leaves out the capacitors on nodes that no device touches, which loses the meanders'
distributed capacitance to VSS, a small part of the 10 pF filters. signoff's own extraction keeps
these nodes (three of them, each with its capacitors), and on it csa_loop at all three corners and
the supply bench at tt solved. A channel bench that fails to find its operating point on the
extracted CSA should be checked for them first.
