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

## OUT's final value from a fit

The channel bench now compares the estimate with OUT's final value instead of OUT at the end of the
plateau. We take the one-period means of OUT - VCM from 0.2 ms after the step to the end of each
run and fit them with the Sallen-Key's own step response, y_inf + exp(-sigma t) (A cos(w t) +
B sin(w t)). A one-period mean of that response has the same form with the same sigma and w, so
the means are fitted as they are. The fit (fit_step_response in scripts/measure.py) searches sigma
and w with scipy's least_squares from the nominal f0 = 3 kHz and Q = 0.71, for at most 200
evaluations, and solves y_inf, A and B by linear least squares at every step. estimate_error_pct is
the larger |estimate - y_inf| of the two steps in % of the 360 mV response, and the settling row
takes y_inf as each step's final value. That row reads the later settling time of the two steps,
each a 1 us ramp of dC from 24 to 25 us, so the separate step bench is gone.

The channel bench gave these figures at tt and ss_cold (`signoff sim signoff/hacro.toml channel`,
CSA from its merged extraction, the other blocks as schematic). The tt runs started before the fit
was in place, so its figures of the fit and of settling come from scripts/post.py run again on that
run's records. The ss_cold run printed them itself. f0 and Q were read from the fit's sigma and w
in a separate call on the same records.

| Figure | tt, +100 fF | tt, -100 fF | ss_cold, +100 fF | ss_cold, -100 fF |
|---|---|---|---|---|
| OUT at the plateau's end | 353.805 mV | -353.328 mV | 321.794 mV | -321.689 mV |
| estimate | 354.214 mV | -353.728 mV | 322.265 mV | -322.154 mV |
| y_inf of the fit | 354.210 mV | -353.732 mV | 322.285 mV | -322.175 mV |
| fit residual | 0.0001 mV rms | 0.0004 mV rms | 0.0002 mV rms | 0.0002 mV rms |
| fitted f0 and Q | 3045 Hz, 0.709 | 3044 Hz, 0.709 | 2500 Hz, 0.710 | 2501 Hz, 0.709 |
| settling to 2% | 0.315 ms | 0.315 ms | 0.383 ms | 0.383 ms |

estimate_error_pct is 0.0013 at tt, where it was 0.1136 against OUT at the plateau's end in the
same run, and 0.0058 at ss_cold. Starting the fit anywhere from 0.1 to 0.3 ms after the step moved
y_inf by at most 3 uV at either corner.

## The carrier period from DP and DN

The means used to take a fixed 4 us period. They now take the period from the rising edges of the
record's own DP and DN (carrier_period in scripts/measure.py), so a carrier that runs slow or fast
is still averaged over whole periods. The period is refused where the edges are unevenly spaced,
where DP and DN disagree by more than 2%, or where the edges stop more than two periods before the
record's end. A mean that needs more whole periods than the record holds raises MeasureError. Period
means integrate the record's linear interpolant exactly, so a window need not start on a grid
point. Every run at tt and ss_cold read 4.00000 us. The power_up records now save DP and DN and
take the period after settle mode. The old_start record saves neither, so its means keep the
nominal 4 us.

With DP and DN swapped (the planted fault dp_dn_swapped) the transfer bench gave no figure, because
DN left its operating-point level on the first time step and that rise counted as an edge, 3.4 us
before the next one. The first rise of each phase is now skipped, which costs one period of a
record. The fault then reads -3.56449 mV/fF at tt (patched copy, `signoff sim signoff/hacro.toml
transfer --corner tt`), a miss, as it should.
