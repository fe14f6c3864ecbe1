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

`make pex` first left out the capacitors on nodes that no device touches, which lost the meanders'
distributed capacitance to VSS. signoff's own extraction keeps these nodes with their capacitors
and gives each 1e15 Ohm to ground. `make pex` now does the same, with 1e15 Ohm to VSS, and
layout/pex_op.sp solves at OUT = 1.650 V with every capacitor in place. The kit's rppd model
already puts the body's capacitance on its bn pin (184 fF for a meander in an AC run), so the body
node is not tied to its resistor (doc/notes/csa-merged-extraction.md). A channel bench that fails
to find its operating point on the extracted CSA should be checked for such nodes first.
