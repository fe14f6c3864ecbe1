# CSA bias filter raised the sensitivity

## What failed

The first channel gave about 0.03 mV/fF in the transfer bench at ss and ff with 3.0 V and 85 C,
because the front end saturated. With the clock generator, CSA, VCM and gain stage of this
revision that no longer happens. At ff, 3.0 V and 85 C the CSA output swung from 1.226 to 1.760 V,
6.7 mV below VCMQ on average, the gain stage from 0.688 to 2.273 V and the filter input from 0.69
to 2.31 V. The slope was the same as at 3.6 V within 0.01%.

The slope itself had moved up at every corner, though, and missed the window at ff_hot. These runs
are on the schematic, with the RC filters on the CSA's bias lines in place.

| Run (transfer) | S, mV/fF | Sensitivity window |
|---|---|---|
| tt | 3.5731 | met |
| ss_cold | 3.2506 | met |
| ff_hot | 3.9659 | missed |
| ff_hot at vdd = 3.0 | 3.9660 | missed |
| ss_cold at temp = 85 | 3.2496 | met |

## Cause

The CSA cell from before the bias filters gives 3.5665 mV/fF at tt and 3.9579 at ff_hot on the same
benches, so the filters raised S by 0.18 to 0.20%. All of it is in the CSA's carrier, which grew
from 1.0656 to 1.0677 V between the +200 and -200 fF runs at ff_hot.

The output sink M12 had its gate on the filtered line IBF. Its gate-drain capacitance couples the
0.53 V peak-to-peak output carrier into IBF, which has only MCI's 10 pF and 1 MOhm behind it, so
IBF carried 0.62 mV peak to peak at ff_hot against 0.014 mV on IB. IBF also gates the fold sinks
M3 and M4 and the pseudo-resistor's sink MNR2, so the ripple can reach MASS by more than one path.
We did not separate them, but moving M12 alone back to IB removes the whole shift.

## Fix

M12's gate is on IB again. M12 sits behind the first stage's gain, so its bias noise hardly
reaches the input. A check deck of the CSA in closed loop with the sensor's capacitors, on
hacro_bias, gave 129.96 nV/rtHz at OUT at 250 kHz with M12 on IBF and 129.32 nV/rtHz with M12 on
IB (tt, schematic, not kept). The noise bench at tt agrees.

| Noise bench, tt, schematic | M12 on IBF | M12 on IB |
|---|---|---|
| chopped_af | 1.1828 | 1.1827 |
| unchopped_af | 1.1229 | 1.1249 |
| input_noise_af | 1.6310 | 1.6322 |

The unchopped part only moves because the chain's sensitivity, which refers it to the input, fell
with the gain. Both runs use the trimmed gain stage of the next paragraph and the noise guess
written again at tt.

With M12 on IB, S came back to within 0.01% of the cell without filters (3.56684 mV/fF at tt,
3.95836 at ff_hot), which left S at tt above the trim's accepted band. R2F was trimmed again, from
2.12 to 1.99 um, so that the crossings of passives and transistors keep equal room (gain-trim.md,
Second trim). The channel's operating-point files were written again after each change (`make
channel-nodesets`).

Note that benches/settled.inc picks the operating-point file by supply, so a run at ff and 3.0 V
takes the ss_cold file. Its held nodes are clock generator logic levels, which are right for any
corner at 3.0 V, and the rest are nodesets only.

## Results

Transfer bench on the schematic, with M12 on IB and R2F at 1.99 um. The rows
sensitivity_fast_low_supply and sensitivity_slow_hot keep the two crossings of supply and
temperature.

| Run (transfer) | S, mV/fF | carrier_centre_mv | Row |
|---|---|---|---|
| tt | 3.56509 | -3.94 | sensitivity |
| ss_cold | 3.24380 | -2.21 | sensitivity |
| ff_hot | 3.95624 | -6.65 | sensitivity |
| ff_hot at vdd = 3.0 | 3.95623 | -6.66 | sensitivity_fast_low_supply |
| ss_cold at temp = 85 | 3.24299 | -4.56 | sensitivity_slow_hot |

With M12 on IB the CSA's phase margin is 96.76 degrees at tt, 105.61 at ss_cold and 91.17 at
ff_hot (csa_loop, schematic).
