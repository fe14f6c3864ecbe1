# Channel transients need a 10 ns step cap

With the clock fixed, channel runs still stopped with "timestep too small" a few hundred
nanoseconds after a carrier edge, where the blanking ends and the demodulator's switches close.
With a 20 ns cap this happened at ff_hot in the supply bench (3.3 us) and at tt in the channel,
step and power-up benches; relaxing reltol to 1e-3 moved the failure but did not remove it. The
clock generator with the demodulator and filter alone ran with no cap, so the fault needs the whole
signal path. Its cause was not found.

Every channel bench now caps the step at 10 ns with reltol 1e-4, which ran the supply bench at
ff_hot and the channel bench at tt without a fault. The cost is about 3.5 CPU seconds per simulated
microsecond for the whole channel, so the records were shortened: plateaus start from a preset
filter, and offset runs last 60 us.

The same stop was seen in the transfer bench at tt with the 10 ns cap (13.4 us into the -200 fF
run, trouble with node refp) when DP and DN were swapped at the ports of hacro_clockgen as a planted
fault. With the same swap made at the outputs of the DP and DN gates instead, the bench ran at all
three corners, so the faults check uses that form.

## Larger steps, tried again

The cap was tried again on the supply deck (the whole channel at dC = 0), with the plate references
at 1 nF or without a capacitor, and with tolerances and options that change the step control. Each
line is one run at tt unless named, schematic, 25 to 100 us.

| Change from the bench | Result |
|---|---|
| 1 nF on each reference, 10 ns cap | ran 25 us, the same figures, no faster |
| 1 nF, 50 ns cap | ran 25 us 16% faster, but stopped at 29 us in a 100 us run, and at 1.4 us at ss_cold |
| 1 nF, no cap (125 ns) | stopped at 9 us |
| 1 nF, 10 ns cap, chgtol 1e-12 | ran 25 us with 42% fewer iterations, stopped at 35 us (tt), 23 us (ss_cold), 3.3 us (ff_hot) in 100 us runs |
| 1 nF, 10 ns cap, chgtol 1e-13 | stopped at 5.4 us |
| no capacitor on the references, 10 ns cap | ran 100 us |
| no capacitor, 50 ns cap or none | stopped at 3.4 and 5.4 us |
| itl4 40 or 100, gmin 1e-10, trtol 10, vntol 1e-5, method trap | no help; trap stopped at 23 us |
| rshunt 1e9 on every node, no cap | ran 20 us, stopped at 21 us of a 100 us run |
| 1 GOhm from every node of one block to ground, no cap | stopped later, at 5 to 41 us, whichever block |

Every stop names node refp, which is the first node that ngspice checks after the ideal sources, so
the name says nothing about the cause. At each stop the step had grown to tens of nanoseconds and a
blanking delay was switching: the RC node of the delay crossing its inverter's threshold a few
hundred nanoseconds after a carrier edge. That inverter chain alone, driven by the same ramp, ran
without a cap. Once a point fails, the step falls to 1e-19 s without recovering, which suggests a
solution that turns into NaN in some model evaluation rather than a stiff node. The cause is still
not found, so the 10 ns cap stays.

Most of a period's cost is not in the capped stretches. With the cap, a period takes about 900
accepted points and 220 rejected ones. About 380 points sit in the two carrier edges, where a dozen
clock generator, driver and demodulator nodes switch one after another in steps of 10 to 20 ps,
about 160 in the two blanking ends, and 380 in the flat stretches at the 10 ns cap. The flat
stretches need about 1.5 Newton iterations a point against 3 to 4 at the edges, which is why the
50 ns cap saved only 16%.
