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
