# Noise record stopped by its own tick check

After the lags began to hand on their tick means, `make model-noise` stopped at once on both
parameter files: on its tick of a 20th of the period (200 ns) the sensitivity moved by -0.022%
(design.txt) and -0.050% (tt) against 160 ticks, over the record's limit of 0.01%. A tick mean
passes an edge on to the next stage as a value that is still settling, so each of the CSA, gain
stage and inverter spreads the edge over one more tick. At 200 ns the third stage reached the
windows, which open two ticks after the edge.

The record now runs on a 40th of the period (100 ns), where the change is -0.0003% and -0.0013%.
A 100 s record then takes about 320 s of CPU instead of about 165 s.
