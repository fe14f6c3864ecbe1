# Gain stage output room

The gain stage drives a class A output: M13 sinks and M14, mirrored from the bias, sources. Going up,
the output must source the current of R1 and R2 (about 15 kOhm to VCM) and of the demodulator's
input resistor (15 kOhm to the inverter's virtual ground, which sits at VCM). At 0.8 V above VCM
that is about 106 uA, and M14 is the only device that can supply it. Going down, M13 takes M14's
current plus the same load current, which it does with ease.

## What failed

With the carrier 123 mV off centre (see the note CSA carrier off centre), the gain stage
stopped at 2.351 V at ss_cold. M14 gave 136 uA at tt but only 98 uA at ss_cold, because hacro_bias gives 7.23 uA there.
With the carrier centred, the full-scale output at ss_cold reaches 2.155 V, so the stage kept
194 mV at the top. That meets the 150 mV we ask for, but only just, because any shift of the CSA's
centre comes here three times larger.

## Fix

M14 is now 380/2 um (20 fingers), which gives 190 uA at tt and 137 uA at ss_cold.

## Room at every corner

The bench gain_room runs the stage on the channel's own bias and VCM, loaded by hacro_demod (DN
state) and hacro_lpf. It sweeps the input about VCMQ and takes the usable range to end where the
small-signal gain falls 1% below its value at the centre. The full-scale carrier comes from the
kit's Cf at that corner (a cap_cmim of CF's size, measured in the bench), so it is U times 200 fF
over Cf, times the stage's gain. The stage must keep at least 150 mV at each end at ss_cold.

| Corner | Cf, pF | Full scale at the output, V | Top, V | Bottom, V | Room at top, mV | Room at bottom, mV |
|---|---|---|---|---|---|---|
| ss_cold, M14 272/2 um | 0.549 | 0.845 to 2.155 | 2.349 | 0.360 | 194 | 485 |
| ss_cold | 0.549 | 0.845 to 2.155 | 2.681 | 0.360 | 526 | 485 |
| tt | 0.500 | 0.930 to 2.370 | 3.095 | 0.201 | 725 | 729 |
| ff_hot | 0.450 | 1.000 to 2.600 | 3.364 | 0.068 | 764 | 932 |

All figures are from the schematic. Before the change the top room was 348 mV at tt and 449 mV at
ff_hot.

## Side effects

The larger source costs about 57 uA. The stage's own residue 400 ns after a full-scale edge doubles,
while the residue through the inverter falls, and the loop is almost unchanged.

| Figure (bench, tt, schematic) | M14 272/2 um | M14 380/2 um |
|---|---|---|
| gain_supply_ma (amps_tran) | 0.298 | 0.355 |
| gain_tau_ns (amps_tran) | 13.8 | 14.1 |
| gain_residue_400ns_ppm (amps_tran) | -56 | -112 |
| chain_inverter_residue_400ns_ppm (amps_tran) | -72 | 10 |
| gain_error_pct (amps_tran) | -0.0042 | -0.0024 |
| supply_ma (supply, channel) | 1.850 | 1.907 |

The gain stage's phase margin is now 83.5 degrees at tt, 83.8 at ss_cold and 83.2 at ff_hot
(amp_loops, schematic), and the smallest margin of amp_loops is unchanged at every corner.

