# Channel operating point

With all eight blocks together, ngspice found no operating point. Direct Newton failed, gmin and
source stepping failed, and the fallback transient operating point left blocks latched (VCM at
0.52 V and the filter output at 0.30 V in one run), which is not a solution. Nodesets on the settle
counter did not help, because gmin stepping drops them, and the counter came up in settle mode.

Each block alone converges. records/op_*.sp solve each block with bench sources around it, and
records/clock_state.sp runs the clock generator until its count has run out. scripts/nodesets.py
turns these into benches/nodeset_CORNER.inc: the clock generator's and the charge amplifier's nodes
are held with .ic while the operating point is solved, and every other node gets a nodeset. The
channel's operating point then converges at once at tt, ss_cold and ff_hot, with SETTLE low.

The files must be written again (make nodesets) after any change to a cell.

The noise bench cannot use .ic, since .ac and .noise ignore it, and its operating point still
fails with nodesets alone. It now checks that the block outputs sit near mid-supply and prints no
figure otherwise.

## Held CSA nodes put mismatch samples off centre

The first operating-point files held MASS, the CSA output and the CSA's inner nodes with .ic at the
values of the CSA's own block run. A mismatch sample has its own input offset, so when the transient
released them MASS moved to its own level through Cf, and the CSA output moved by that step times
(Cf + C1 + C2 + Cp)/Cf, about 7. In the offset bench at tt (10 samples, schematic) the CSA's carrier
centre then lay between -26.7 and +75.8 mV from VCMQ, a state that the product never reaches after
settle mode. At ss_cold the held values also came from an ideal 10 uA bias instead of hacro_bias's
7.2 uA, which put the carrier 123 mV high at every sample (doc/notes/csa-carrier-centre.md).

Now only the clock generator is held, and SETTLE is held high while the operating point is solved, so
the CSA sits in settle mode on its own offset with its own bias. The transient releases SETTLE and the
clock generator drives it low at once, which is what the product does when settle mode ends. The same
offset run gives a carrier centre of -6.9 to -4.6 mV, and the transfer bench at ss_cold gives -3.2 mV
and 3.277 mV/fF (schematic).
