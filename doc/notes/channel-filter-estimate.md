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
