# CSA: merged extraction off from signoff's own

The channel simulates the drawn CSA from build/layout/hacro_csa_pex.spice, which `make pex` writes
with the parallel fingers of each device joined into one instance with `M=` (38 MOS in place of
423). That netlist must behave as signoff's own per-finger extraction of the same layout does.

## What failed

The first merged netlist came from Magic's `ext2spice merge conservative` on the hierarchical
.mag, with the capacitors of the resistor bodies removed. On csa_loop at tt it gave a phase margin
of 94.7 degrees against 96.5, a DC loop gain of 111.3 against 113.2 dB and a feedback factor of
0.09332 against 0.09353, and it carried 229 fF less capacitance than signoff's extraction.

## Cause

Three differences added up.

| Cause | Effect |
|---|---|
| Magic's merge puts a net's whole junction area and perimeter on one merged device, and the model multiplies that by M once more | F1 carried 11585 um² of drain area instead of 473 um² (77.8 mm of perimeter instead of 2.54 mm), F2 1950 um², TAIL 1026 um² instead of 1897 um² |
| the hierarchical .mag was extracted with `extract no adjust`, while signoff reads the flat GDS | 13.6 fF less on MASS, 40.5 fF less on each of F1 and F2, 21 fF less on TAIL, 15 fF less on VCMQ, 240 fF more on VSS, 110 fF more in all |
| `make pex` dropped the 12 capacitors of the three resistor-body nodes | 340 fF less, almost all of it the two meanders' 169 fF to VSS |

The large drain junctions on F1 and F2 are the fold nodes of the amplifier, so they moved its
second pole and its gain.

## Fix

layout/extract.tcl now reads the CSA back from its GDS and flattens it before it extracts, as
signoff does. Read hierarchically, RZ is also no resistor, because its poly sits in its generator's
cell while the EXTBlock hint lies in the top cell. Magic writes every finger, and
scripts/merge_fingers.py joins the parallel ones. A merged device gets the total junction area
and perimeter of each of its two nets divided by its finger count, so every net keeps exactly the
junction that it had finger by finger. Each rppd body node keeps its capacitors and gets 1e15 Ohm
to VSS for the operating point (signoff's own netlist has 1e15 Ohm to ground on the same nodes).
We do not tie the body node to its resistor, because the kit's rppd model already carries the
body's capacitance to its bn pin (VSS). An AC run of the model gives 184 fF for a meander, against
the 169 fF that Magic puts on the body node, so a tied node would count it twice.

The merged netlist now holds the same 3755.6 fF of capacitance as signoff's, net by net within
0.1 fF, and the same junction area and perimeter on every net. `signoff run
signoff/hacro_csa.toml --only pex` passes on it with 3756 fF of wiring. The comparison is in
doc/records.rst (section Merged and per-finger extraction of the CSA). The two agree in S to
within 0.0003%, in phase margin to 0.001 degree and in every branch current to 0.01 uA.

Two small differences are left. Magic writes the meanders RFI and RFP as 1939.12 um of rppd
(985 kOhm), while signoff rewrites them as 40 stripes of 47.33 um (976 kOhm). They carry no DC
current, so only the corner of each bias filter moves, by 0.9%. The merged devices also draw their
mismatch differently, see below.

## Mismatch of a merged device

In the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits `M=` sets the parameter m, which goes to
the PSP device as mult. The threshold and mobility draws have a sigma of the kit's constant over
sqrt(m·w·l), so a merged device draws the sigma of its whole area. We checked this with 200 seeds
at tt: an nmos of 2/2 um with M=4 gave a threshold sigma of 1.78 mV (expected 1.75) against 3.31 mV
(expected 3.50) for one finger, and its drain current spread by 0.69% against 0.61% for four
separate instances. `M=4` also gives exactly the current of four parallel instances without
mismatch.

The kit also draws w and l with a sigma of 3 nm each, and that draw is not divided by sqrt(m). A
merged device shares one draw over all its fingers, where separate fingers average theirs. For the
input pair (96 fingers of 25/0.6 um on each side) one sigma is 0.5% of l on the merged device
against 0.05% for 96 separate fingers. The merged netlist therefore overstates the mismatch of
short devices, so offsets simulated on it are pessimistic.
