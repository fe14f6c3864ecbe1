# Channel records at ss_cold

## What failed

In the clean-clone CI run of the first honest records, two rows had no figure at ss_cold. The step
bench ended at 0.4 ms while OUT was still 8 mV above the settled-filter estimate (332.3 against
324.3 mV), so the settling time could not be judged. The channel bench, one run of 1.25 ms with
plateaus of 0, +100 and -100 fF, stopped at 839 us with "timestep too small".

## Cause

The filter settles more slowly at ss_cold, where rppd and cap_cmim are both high. The step bench
now gives 0.390 ms there, so a 0.4 ms record ends before OUT has come back from its overshoot into
the 2% band. The stop in the channel run is the one described in the note on the 10 ns step cap,
whose cause is still not known. A long run meets it more often than a short one.

## Fix

The step record is 0.55 ms. The channel bench is two runs of 0.56 ms (scripts/channel_runs.py), one
to +100 fF and one to -100 fF, each from the operating point at dC = 0, which also keeps every run
under 0.6 ms of simulated time. In the clean-clone CI run of this revision both rows have figures
at every corner: settling 0.322, 0.390 and 0.2605 ms, and function 1.026, 9.939 and 10.17% (tt,
ss_cold, ff_hot, schematic). The stop itself is not mended, so a channel run can still fail this
way.
