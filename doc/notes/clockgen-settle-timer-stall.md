# Settle timer bench stopped at a blanking edge

## What failed

The settle timer bench, with the 50 ns maximum step that the counter's version used, stopped with
"timestep too small" at 57.4 us into the 1 us ramp at tt (schematic). ngspice named the bench clock
driver's output clksrc, but the stall came 0.38 us after a CLK edge, while rcn crossed the threshold
of MPtn and MNtn in the DN blanking delay, before DN rose. The counter's version of the bench had
also stopped with "timestep too small", at 264 us.

We tried the bench clock gate 1 mV inside the rails, 20 fF and then 1 pF on clksrc, and abstol
1e-10. None of them removed it: the run stopped at the same instant, or later at the DP delay (107.4
us with abstol 1e-10). A 20 ns step cap stopped it at 17.4 us.

## Cause

Not found. It looks like the fault of the note "Channel transients need a 10 ns step cap", in the
blanking delay and not in the timer.

## Fix

The bench caps the step at 10 ns, as the channel benches do, and keeps the clock gate inside the
rails and the 20 fF on clksrc. All three runs then go to the end at tt, ss_cold and ff_hot. The 1 us
ramp takes about two minutes at tt.
