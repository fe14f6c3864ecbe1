# Transistors' transfer 0.06% flatter at full scale than the model's

The seven transfer runs of the model bench at tt (extracted CSA) put OUT - VCM at -712.568,
-475.333, -237.536, +0.246, +238.030, +475.532 and +713.243 mV for dC from -200 to +200 fF. The
slope of the odd part falls from 3.5668 mV/fF at 66.7 fF to 3.5665 at 133.3 fF and 3.5645 at
200 fF, a compression of 0.06%. The first model was linear to about 1e-5, so its seven residuals
did not resemble these.

## Not the pseudo-resistor

The first suspect was the pseudo-resistor, whose leak grows with the swing. We read the window means
of each stage in the last period of the same runs (125 ns grid) and took the odd part per fF at
66.7, 133.3 and 200 fF:

| Node | 66.7 fF | 133.3 fF | 200 fF | Change |
|---|---|---|---|---|
| csao, half of DP - DN window, mV/fF | 1.192274 | 1.192274 | 1.192280 | +0.0005% |
| demo in the DP window, mV/fF | 3.551376 | 3.551087 | 3.551064 | -0.009% |
| demo in the DN window, mV/fF | 3.551314 | 3.550938 | 3.551095 | -0.006% |
| demo over the whole period (exact integral), mV/fF | 3.095508 | 3.094402 | 3.093433 | -0.067% |
| settled OUT, mV/fF | 3.566745 | 3.565752 | 3.564524 | -0.062% |

The CSA's window levels are linear within 5e-6, so the droop does not compress the transfer, and
the gain stage and inverter add less than 0.01%. The compression appears only once the blanking is
included.

## The switches' charge at each close

In a copy of the transfer deck that wrote every time point (tt, not kept), demo jumped from
+724.4 to +780.5 mV within half a nanosecond when DN closed at +200 fF, but only from -695.7 to
-716.2 mV at -200 fF. The floating node (about 0.14 pF) then empties into the filter through R1
with a time constant of 44 ns, well inside the 394 ns of blanking. The step is the channel charge
of the transmission gate. The NMOS gives more of it at low levels and the PMOS at high levels, and
neither is linear in the passed level.

benches/model/blanking.sp drives hacro_demod and hacro_lpf with a carrier-shaped input and gates
with the clock generator's edges, and starts with DP passing, so the filter sits at the passed
level. The step at each close (the charge through R1 over the blanking, divided by the 44.3 ns
time constant, less the level above x) came out at tt as follows, from the model bench's run
(build/records/model/run_tt):

| Passed level, V | -0.75 | -0.5 | -0.25 | 0 | +0.25 | +0.5 | +0.75 |
|---|---|---|---|---|---|---|---|
| kick at a DN close, mV | -29.2 | -26.5 | -13.9 | +8.2 | +29.4 | +48.0 | +63.6 |
| kick at a DP close, mV | -25.3 | -24.3 | -12.1 | +11.0 | +32.9 | +50.9 | +65.5 |

The odd part of the kick, both windows together, has a slope of 88 mV/V at 0.25 V and 61 mV/V at
0.75 V. Each close adds about 44 ns / 1.6 us = 2.8% of its kick to OUT, so the kick raises the gain
by 0.25% at small levels and by 0.17% at full scale. That is the 0.06% compression, and it is also
most of the 0.21% by which the first model's sensitivity lay under the transistors'.

## Fix

The model now carries the floating demodulator output: a closing window leaves it at
v + kick(v), and it decays into the filter with demod_hold_tau_s. blanking.sp gives both, with
kick(v) a cubic over the closes of both windows (8.26 mV + 0.0888 v + 0.0181 v^2 - 0.0493 v^3 and
44.3 ns at tt). The DP kick lies 2 to 4 mV above the DN kick at every level. Both enter OUT
together, and the levels that the two windows pass differ by under 30 mV, so one cubic serves both.

The model bench at tt (`signoff sim signoff/hacro.toml model --corner tt -j 1 --out
build/records/model/run_tt`) then gave a
sensitivity 0.0496% under the transistors' (0.2203% before) and these residuals from each set's own
best-fit line, in % of full scale (residuals.txt of the run):

| dC, fF | -200 | -133.3 | -66.7 | 0 | +66.7 | +133.3 | +200 |
|---|---|---|---|---|---|---|---|
| transistors | +0.0288 | -0.0315 | -0.0133 | +0.0022 | +0.0181 | -0.0048 | +0.0006 |
| model | +0.0336 | -0.0145 | -0.0259 | -0.0153 | +0.0031 | +0.0145 | +0.0046 |

The odd parts agree within 0.0012% of full scale (-0.0141, +0.0133, +0.0157 for the transistors at
200, 133.3 and 66.7 fF against -0.0145, +0.0145, +0.0145 for the model). The even parts do not. The
model's is the kick's square term, a bow of 0.25 mV from 0 to 200 fF. The transistors' even part is
+0.246, +0.248, +0.101 and +0.338 mV at 0, 66.7, 133.3 and 200 fF, which no smooth curve follows.
A deck with the points in another order gave the same values within 0.1 uV, so it is not the order
of the runs. It sets model.residual_difference_pct (0.0193% at tt). Runs of the same deck taken to
400 us show a smooth even part and agree with the model within 0.006% of full scale at all seven
points, so the irregularity belongs to the short runs' settled-filter estimate
(doc/notes/model-transfer-estimate-reach.md).

In the transfer runs themselves, where the filter is still far from settled, the same kick
measurement gives up to 10 mV less than blanking.sp. The kick there contains the charge of R1's
own distributed capacitance, which grows with the level above x, so those runs cannot stand in for
the block run.
