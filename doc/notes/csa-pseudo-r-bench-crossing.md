# csa_pseudo_r bench at the crossings

## Device names on the extraction

`make blocks` stopped csa_pseudo_r at ss_cold, because the channel's cell list now gives the CSA its
merged extraction. The bench reads the operating points of the input pair and the tail by device
name (`@n.x3.xm1a.nsg13_hv_pmos[vds]`), and the extraction renames every device, so ngspice reported
"no such device or model name". `make blocks` now runs this bench with `--schematic`
(SCHEMATIC_BENCHES in the Makefile), and it runs through at ss_cold, at ff_hot at 3.0 V and at
ff_hot_wcs.

## No operating point at ss_cold_bcs

At ss_cold_bcs (ss, 3.0 V, -40 C, bcs passives) every `op` of the deck failed gmin stepping and
source stepping. ngspice then took a transient operating point, which it reported as successful,
and the following `tran` found no operating point at all ("timestep too small", trouble with node
ib2). The resistances that the deck printed before it stopped (9.7 MOhm in normal mode, against
181 GOhm at ss_cold) came from that transient operating point, which leaves the pseudo-resistor
nodes (X and G) far from their DC values, about 30 nA flowing in MASS instead of 1.7 pA.

The cause is numerical, not in the circuit. We cut the deck down to its `op` and tried it in
pieces at the same corner:

| Variant | Operating point |
|---|---|
| whole deck, as committed | fails, transient op |
| the copy x1, x3 (with the bias) or x4 alone | fails, transient op |
| the copy x1 alone at ss_cold | fails, transient op |
| `.option gmin=1e-15`, with or without `itl1=1000`, more gmin and source steps | fails |
| nodesets for every CSA node from the ss_cold run | fails |
| resistors at wcs, capacitors at bcs | converges, 1.66 pA in MASS |
| resistors at bcs, capacitors at wcs | fails |
| whole deck at `reltol=1e-3` | converges, 1.66 pA in MASS |

The bcs and wcs resistor libraries differ only in the rppd sheet resistance (234 against 286 Ohm),
and the CSA's rppd resistors (the bias filters and the zero resistor) carry no DC current. So the
corner changes the path of the iteration rather than the solution. At reltol 1e-4, the tolerance
that the configuration sets for every run, the iteration stalls just short of convergence. The deck
at ss_cold converges by dynamic gmin stepping, but a lone CSA copy fails there too, so the margin
was thin at every corner.

The deck now sets `option reltol=1e-3` at the top of its control block, for the operating points
and the transient alike. Relaxing it for the `op` commands alone was not enough, because the
`tran` computes its own operating point, which again fell back on a transient op. After that it
ran to the end, but with 0.10 V of offset at 3.2 us against the 0.26 V of a settled start, so
those figures were not used.

With the mended deck every op converged by gmin stepping at all four corners that it ran:

| Figure | ss_cold, before | ss_cold, mended | ss_cold_bcs, mended |
|---|---|---|---|
| pseudo-resistor, normal, GOhm | 180.81 | 180.91 | 180.94 |
| pseudo-resistor at full scale, GOhm | 169.67 | 169.78 | 169.56 |
| pseudo-resistor in settle mode, MOhm | 17.283 | 17.283 | 17.283 |
| re-centring in settle mode, us | 11.239 | 11.239 | 10.594 |
| OUT offset at 3.2 us, V | -0.21726 | -0.21726 | -0.26003 |
| input pair margin, mV | 1104.3 | 1104.3 | 1060.2 |
| G follows X | 0.98271 | 0.98273 | 0.98291 |

These come from the schematic, with `signoff sim records/blocks.toml csa_pseudo_r --corner CORNER
--schematic`. The looser tolerance moves the normal-mode resistance at ss_cold by 0.06% and the
transient figures by 0.01% or less. At ff_hot at 3.0 V and at ff_hot_wcs the mended deck gives
the figures of the records to their last digit (28.5 and 30.9 GOhm in normal mode). The start
offset at ss_cold_bcs is larger than at ss_cold because the bcs feedback capacitor is smaller
(450 against 549 fF), and 0.217 V scaled by that ratio is 0.265 V.
