# csa_pseudo_r bench at the crossings

## Device names on the extraction

`make blocks` stopped csa_pseudo_r at ss_cold, because the channel's cell list now gives the CSA its
merged extraction. The bench reads the operating points of the input pair and the tail by device
name (`@n.x3.xm1a.nsg13_hv_pmos[vds]`), and the extraction renames every device, so ngspice reported
"no such device or model name". `make blocks` now runs this bench with `--schematic`
(SCHEMATIC_BENCHES in the Makefile), and it runs through at ss_cold, at ff_hot at 3.0 V and at
ff_hot_wcs.

## No operating point at ss_cold_bcs

At ss_cold_bcs (ss, 3.0 V, -40 C, bcs passives) every `op` of the deck fails gmin stepping and
source stepping. ngspice then takes a transient operating point, which it reports as successful,
and the following `tran` finds no operating point at all ("timestep too small", trouble with node
ib2). The resistances that the deck prints before it stops (9.7 MOhm in normal mode, against 181
GOhm at ss_cold) come from that transient operating point and are not used.

A copy of the deck with `.option itl1=1000`, the DC iteration limit that the channel benches use,
failed in the same way. The channel's transfer bench at the same corner starts from its nodeset
and runs through with the CSA carrier 4.3 mV from VCMQ, so the block works in the channel. The
bench has not been mended, and the pseudo-resistor's value at ss_cold_bcs is open. Nodesets for
the four CSA copies of the deck, taken from the ss_cold run, are the next thing to try.
