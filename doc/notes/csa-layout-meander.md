# CSA layout: filter resistors as a chain of stripes had no operating point

## What failed

The kit's rppd meander (snake) leaves out the poly between its last stripe and that end's contact,
so the resistor is open there, and the maximal deck flags the bare end (Rppd.a, Rppd.b, Rppd.e,
Sal.e, pSD.n). The first layout drew RFI and RFP instead as 40 straight rppd of 48 um joined in
series by Metal1, which passed DRC and LVS. On that extraction the csa_loop bench found no
operating point at tt: ngspice reported singular matrices at the nodes between the stripes, gmin
and source stepping failed, and the run was void. A chain of 40 rppd alone, fed from a source,
solved.

## Cause

Each stripe is an r3_cmc instance, and ngspice finds the matrix singular at the node between two
of them on its first step, even for the chain alone, which then solved by gmin stepping. A single
rppd with b = 39, as in the schematic, has one such node inside; 39 of them in each filter,
together with the pseudo-resistor's femtoampere currents, left the stepping no way through.

## Fix

Each filter resistor is again one meander from the kit's generator, turned over so that both ends
face the channel. The script flattens it and paints the missing 0.13 um of poly at its far end,
so that Magic works out the implants and salicide block with the poly in place. signoff reads it
as one rppd of 40 stripes (l 47.33 um, b 39) and matches it to the schematic, and the csa_loop run
at tt solves in 34 s. Magic writes no EXTBlock over rppd bodies, so the script adds
it as a mask hint over each resistor.
