# Settled-filter estimate pulled by the unsettled filter

## What failed

With the filter preset removed, the transfer bench at tt gave 3.5947 mV/fF, against 3.6003 mV/fF
with the filter preset near its answer (schematic, 30 us runs at +200 and -200 fF). Nothing in the
front end had changed, so the estimate itself moved by 0.16%.

## Cause

The estimate averaged the filter input (demo) over the DP and DN windows. While a switch passes,
demo sits between the switch's source and the filter node x, divided by the switch resistance
(about 1 kOhm) and the filter's R1 (about 320 kOhm). Early in a record x is still near its
operating point, so demo is pulled toward it by about 0.3% of the distance left to settle.

## Fix

The estimate now averages the switches' source side, the gain stage output while DP passes and the
inverter output while DN passes. At the settled point the mean current in R1 is zero, so x equals
that mean whatever x is at the time. The same runs then give 3.6007 mV/fF with no preset. The channel
bench compares the estimate with OUT itself on its settled plateaus (estimate_error_pct).

## Agreement with OUT

The estimate in scripts/post.py now fits the mean of demo - x against the mean of x over the last
four periods and takes the zero of that line, and adds the filter amplifier's offset (OUT - y at the
operating point). The channel bench prints it beside OUT on each plateau.

In the channel bench at tt (two runs of 0.56 ms, schematic) the estimate on the +100 fF plateau
read 357.37 mV 24 us after the step, 357.23 to 357.27 mV from 200 us on, and 357.26 mV at the
plateau's end, where OUT read 357.63 mV. OUT was still ringing there: 359.99 mV at 400 us, 357.37 mV
at 500 us and 357.63 mV at 559 us, with x still 0.22 mV from y. So the printed difference of 0.103%
of the 360 mV response is mostly the filter's own residue at the end of a 0.53 ms plateau, and the
bench can't show an agreement within 0.05% without a longer plateau. The amplifier's error term
OUT - y stayed within 0.012 mV of its value at the operating point over the whole record. The 0.23%
seen on the earlier circuit's 0.74 ms plateau was not analysed before the circuit changed.

## The mean of demo - x on the simulator's points

At ff_hot the estimate stayed 0.29% under OUT on both plateaus, while x had settled to within
0.02 mV and OUT - y stayed at its operating-point value. The mean of demo - x over the last periods
was still 0.93 mV at +100 fF, so the estimate placed the settled point 1 mV below the x that had
already settled there. The mean was taken over the record's even 125 ns grid. demo's edges at the
blanking ends fall between its points at the same phase in every period, so the grid counted each
window a fraction of a step long or short. In the transfer runs at ff_hot the grid's mean was 2.5%
larger than the true one. Most of that error scales with the signal and cancels in the fitted zero,
which is why it showed only as a few tenths of a percent.

The decks now write the running integral of demo - x, taken by ngspice over its own time points
(`integ`), and the estimate takes each period's mean from that integral. The channel bench at
ff_hot (schematic) then gave 396.61 mV against 396.62 mV of OUT at +100 fF and -395.70 against
-395.72 mV at -100 fF, so `estimate_error_pct` fell from 0.286 to 0.005. The transfer bench's S
rose by 0.20% at tt (3.5641 to 3.5713 mV/fF) and by 0.22% at ff_hot (3.9553 to 3.9641 mV/fF), so
the gain trim had to come down with it (doc/notes/gain-trim.md).
