# Transfer bench at ss_cold_bcs

## What failed

On an earlier revision with the CSA's extraction, the transfer bench at ss_cold_bcs (`--at
vdd=3.0 --at temp=-40`) stopped with "timestep too small" at 15.3 us, 0.3 us after a carrier edge,
where a blanking window ends. The same bench ran through at ff_hot_wcs. The notes on signoff,
ngspice and the kit (section ngspice) point at stiff bench nodes, and the rig has one: each plate
reference is an ideal source through 10 Ohm into 10 pF, a 100 ps node.

## What we found

At commit 0ddf7aa the channel simulates the CSA's merged extraction (`ext2spice merge
conservative`, parallel fingers as one device). With it the bench runs through at both crossings
with its 10 ns step cap, and its copy with a 5 ns cap (`transfer_fine_step`) gives the same S to
six digits, so the 10 ns cap does not bias the figure. The same extraction without merging, with
every finger as its own device, stops at ss_cold_bcs even under the 10 ns cap. So the earlier stop
most likely belongs to that form of the netlist. Each line below is one run of `signoff sim` at
ss_cold_bcs unless it says otherwise.

| Bench | Step cap | Result |
|---|---|---|
| transfer, merged extraction | 10 ns | ran through, S = 3.92824 mV/fF, 6283 and 6231 points |
| transfer_fine_step | 5 ns | ran through, S = 3.92824 mV/fF |
| transfer, the extraction's capacitors in three other orders | 10 ns | ran through each time, S = 3.9282 mV/fF |
| transfer, plate references on 1 nF | 10 ns | ran through, S = 3.92822 mV/fF |
| transfer, plate references on 1 nF | none (125 ns) | ran through, S = 3.92839 mV/fF, 4539 and 4463 points |
| transfer, plate references on 10 pF as in the rig | none (125 ns) | stopped at 5.0 us |
| transfer at ff_hot_wcs, plate references on 1 nF | none (125 ns) | stopped at 1.39 us, 0.39 us after the first carrier edge |
| transfer, the CSA's extraction without merging, every finger its own device (423 MOS) | 10 ns | stopped at 1.30 us, 0.30 us after the first carrier edge |

Magic writes the extraction's capacitors in a different order and with a different node order on
each `make pex`, and the values differ in the seventh digit. Three shuffled orders all ran
through, so the order does not decide the stop here.

More decoupling on the plate references lets ss_cold_bcs run without the cap, but ff_hot_wcs
still stops at the first blanking end. This agrees with doc/notes/channel-step-cap.md: the stop is
a Newton failure of the whole channel at a blanking edge, and no single node holds it. The number
of devices that are evaluated together changes when it comes, which fits that picture.

## What we kept

The bench kept its 10 ns cap, and at first the rig kept its 10 pF references, because neither
change lifts the cap at every corner. The section below gives the reason the references changed later. The runs with other references, step caps, capacitor
orders and the unmerged extraction used copies of the bench, the rig and the cell list under
build/, which are not kept. `make crossings` also runs `transfer_fine_step`, the copy with a 5 ns
cap, which has given a figure where the 10 ns bench stopped before (doc/records.rst, Crossings, the
run with M12 on IB).

## The stall came back on refp

After the sixth gain trim (R2F 34.63 um) the clean-clone CI run stopped the transfer bench at
ss_cold_bcs at 5.3 us and the channel bench's +100 fF run at ss_cold at 317 us, both with
"timestep too small, trouble with node refp". The runs before the trim had passed at the same
corners, so the rig had no margin on that node. Each plate edge draws about 1 pC from a reference,
and 10 pF behind 10 Ohm let the node sag by tens of mV at every edge. The rig's references now
carry 1 nF each, the decoupling that a board would give them, and keep the 10 Ohm source and the
10 ns cap. With it the channel bench at ss_cold ran through (`signoff sim signoff/hacro.toml
channel --corner ss_cold`, estimate_error_pct 0.006%, settling 0.383 ms), and so did the transfer
bench at both crossings (`signoff sim signoff/hacro_crossings.toml transfer --corner
ss_cold_bcs,ff_hot_wcs`, 3.9535 and 3.2462 mV/fF). The earlier run with 1 nF references at
ss_cold_bcs moved S by 0.0005%.

## The capacitor order decided a stop

Magic lists the extraction's capacitors, and the two nodes of each, in another order on every
`make pex`, with the same values. A `signoff run --release` of signoff/hacro_crossings.toml on one
such order stopped the +200 fF run at ss_cold_bcs at 1.30 us with "timestep too small, trouble
with node refp", 0.3 us after the first carrier edge, while the three clean-clone CI runs before it
had passed on their own orders. So the order alone can tip the channel into the Newton failure of
doc/notes/channel-step-cap.md, and CI passed or failed by chance. scripts/merge_fingers.py now
writes the capacitors sorted by their nodes, and two `make pex` runs give the same file byte for
byte. On the sorted file the transfer bench ran through at both crossings (`signoff sim
signoff/hacro_crossings.toml transfer --corner ss_cold_bcs,ff_hot_wcs`, 3.95354 and 3.24621
mV/fF, the figures of the last CI). This makes CI repeatable. It does not make the channel runs
robust, because another netlist can still fall on a failing path.
