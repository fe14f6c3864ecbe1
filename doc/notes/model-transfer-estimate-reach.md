# Transfer estimate 0.04% above a longer run of the same deck

After the demodulator's kick went into the model, the model bench at tt still put the model's
sensitivity 0.0496% under the transistors' (3.56276 against 3.56452 mV/fF). The transistors' figure
comes from the settled-filter estimate of benches/transfer.sp, which stops 19 us after the dC ramp.
The filter's x node has then reached about 180 mV of the 713 mV it settles to, so the estimate
extrapolates the period mean of demo - x, a straight line in x, over more than half a volt.

We ran copies of the transfer deck at +200 and -200 fF to 400 us (tt, extracted CSA, recording from
380 us, in build/records/probe, not kept), where x is within 1 mV of its final value, and applied
the same fit to their last periods:

| Run | Fitted slope of mean(demo - x) against x | Settled x at +200 fF | at -200 fF | Sensitivity |
|---|---|---|---|---|
| 24 us, x from 67 to 180 mV | -0.8215 | 713.360 mV | -712.463 mV | 3.56456 mV/fF |
| 400 us, last 2, 3 or 4 periods | -0.8263 | 713.076 mV | -712.142 mV | 3.56304 mV/fF |

The long run gives a sensitivity 0.042% lower. The slope differs by 0.6%, so the period mean of
demo - x is not quite straight in x. Part of the charge that R1 carries after each close depends
on how far x lies from the passed level, which is large in the short run and small once the filter
has settled. The model's 3.56276 mV/fF lies 0.008% under the long run.

The kicks in the long runs, read as blanking.sp reads them, were 65.2 and 60.0 mV at +0.698 and
+0.725 V (DP and DN closes at +200 fF) and -27.7 and -25.3 mV at -0.725 and -0.698 V (-200 fF),
against 62.3, 63.4, -27.8 and -28.1 mV from the fitted cubic. The sums over a period differ by
-0.5 and +2.9 mV, which moves the sensitivity by -0.003%.

We then ran the other five points of the bench the same way. Against each set's own best-fit line,
in % of full scale:

| dC, fF | -200 | -133.3 | -66.7 | 0 | +66.7 | +133.3 | +200 |
|---|---|---|---|---|---|---|---|
| transistors, 400 us runs | +0.0342 | -0.0166 | -0.0283 | -0.0095 | +0.0046 | +0.0104 | +0.0052 |
| transistors, 24 us runs (the bench) | +0.0288 | -0.0315 | -0.0133 | +0.0022 | +0.0181 | -0.0048 | +0.0006 |
| model (the bench) | +0.0336 | -0.0145 | -0.0259 | -0.0153 | +0.0031 | +0.0145 | +0.0046 |

The settled x of the long runs was -712.142, -474.935, -237.450, +0.257, +237.929, +475.541 and
+713.076 mV. Their even part rises smoothly from 0.26 mV at 0 fF to 0.47 mV at 200 fF, as the model's
does, and the long runs agree with the model within 0.006% of full scale at every point and in sign
at all seven. Their nonlinearity is 0.0342% against 0.0315% from the short runs. So the irregular
even part of the bench's transistor points (doc/notes/model-transfer-compression.md) comes from the
short runs' estimate, not from the channel.

The transfer bench's estimate is what signoff judges, and 0.04% is small against the 0.3% of room
at each corner. The channel bench checks the same estimate against OUT's fitted final value
(estimate_error_pct, 0.0012% at tt), but it reads the estimate at the end of a 0.53 ms plateau,
where x has nearly settled, so that check does not cover the extrapolation of the 24 us transfer
runs. Only tt was run long.
