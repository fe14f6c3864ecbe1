# Model parameters from block runs

The channel model takes every parameter from block runs at the corner it models. The model bench
(`signoff sim signoff/hacro.toml model --corner CORNER`, scripts/model_bench.py) runs the decks of
benches/model, fits them (scripts/model_params.py) and writes model_params.txt into its run folder.
It then runs benches/transfer.sp on the transistors and the model on that file, and prints the
model's sensitivity against the transistors'. Every block run uses the extracted CSA and the
schematics of the other cells, fed from the corner's supply. Bias currents are 10 uA bench sources.

| Deck | Circuit | Parameters |
|---|---|---|
| clock.sp | hacro_clockgen and hacro_driver, sensor and CSA on the plates, hacro_demod's gates on DP and DN, from zero state | carrier period, DN and DP windows |
| csa.sp | hacro_driver on bench phases, charge-form sensor, CSA in its loop, hacro_vcm, hacro_gain as load; one run per dC level from the operating point in settle mode | CSA cubic, centre, limits, edge time constant, droop |
| gain.sp | hacro_gain with hacro_demod (DP passing) and hacro_lpf as load, hacro_vcm | gain cubic and offset over +-0.3 V, limits rail to rail, time constant from the -3 dB point |
| demod.sp | hacro_demod in the DN state into hacro_lpf, two more copies passing into 100 kOhm | inverter cubic over +-0.9 V, limits, time constant, switch resistance over +-0.72 V |
| blanking.sp | hacro_demod into hacro_lpf, a carrier-shaped input of -0.75 to +0.75 V about mid-supply, DP and DN from bench sources with the clock generator's edges and window times at tt, DP passing at the operating point; one run per level | demodulator output's hold time constant and its kick at a close |
| lpf.sp | hacro_lpf from 10 kOhm and from 300 kOhm | buffer gain and offset, limits, R1, R2, C1 and C2 |
| noise.sp | the circuit of the noise bench | front-end and back-end densities |

The windows are given from PLATE1's rise (DN) and from the middle of the period (DP), because the
model puts PLATE1's fall at exactly half a period (doc/notes/model-window-half-period.md). The CSA
levels are window means of its output, in the DN window for x = -dC and in the DP window for
x = +dC. The Sallen-Key components come from the two denominators, each fitted as
1 + j w a - w^2 b up to 10 kHz. The front-end white density is the one that gives the same chopped
baseband noise through the measured windows as the noise bench's densities at the 32 carrier
harmonics. Its corner comes from the density at 1 Hz. The back-end density keeps the power over 1 to
100 Hz and the density at 100 Hz (doc/notes/model-backend-noise-fit.md). The offset spread comes
from model/offset_params.txt, whose header names the CI run it was taken from.

blanking.sp reads the DP close at 1 us, which follows the operating point, and the DN close at
3 us of each run. The integral of demo - x from
the close until the other window opens, divided by the decay's time constant, is the level at
which the floating output started above x. Less the passed level's own distance from x, that is the
kick. The time constant is fitted to the decay from 20 to 120 ns after each close where the output
stays at least 1 mV from x, and the fit refuses closes whose time constants spread by more than
20%. One cubic is fitted to the kicks of both windows (doc/notes/model-transfer-compression.md).

## Results

From the model bench at each corner, one corner at a time
(`signoff sim signoff/hacro.toml model --corner CORNER -j 1 --out build/records/model/run_CORNER`,
extracted CSA for the transistors):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.transistor_sensitivity_mv_per_ff | 3.56452 | 3.24544 | 3.95337 |
| model.sensitivity_mv_per_ff | 3.56276 | 3.24367 | 3.95165 |
| model.sensitivity_error_pct | 0.0496 | 0.0545 | 0.0435 |
| model.nonlinearity_pct | 0.04405 | 0.04829 | 0.03282 |
| model.transistor_nonlinearity_pct | 0.03147 | | |
| model.residual_difference_pct | 0.01929 | | |
| CPU time of the bench, s | 269 | 207 | 161 |

The transistors' nonlinearity comes from seven transfer runs from -200 to +200 fF, written to
transistor_points.txt in the run folder. At tt the bench also runs the model at the same seven
points and writes both sets' deviations from their own best-fit lines to residuals.txt.
model.residual_difference_pct is the largest difference between the two, in % of full scale.

| dC, fF | -200 | -133.3 | -66.7 | 0 | +66.7 | +133.3 | +200 |
|---|---|---|---|---|---|---|---|
| transistors, % FS | +0.0288 | -0.0315 | -0.0133 | +0.0022 | +0.0181 | -0.0048 | +0.0006 |
| model, % FS | +0.0336 | -0.0145 | -0.0259 | -0.0153 | +0.0031 | +0.0145 | +0.0046 |

The odd parts of the two sets agree within 0.0012% of full scale, so the model carries the
transistors' compression at full scale, which comes from the demodulator's kick
(doc/notes/model-transfer-compression.md). The even parts differ by up to 0.019%, because the
transistors' even part does not follow a smooth curve, and that sets the figure. The same seven
transfer runs taken to 400 us instead of 24 us have a smooth even part and lie within 0.006% of
full scale of the model at every point (doc/notes/model-transfer-estimate-reach.md), so most of the
figure is the error of the short runs' estimate. Before the kick was
modelled, the model lay 0.22% (tt), 0.23% (ss_cold) and 0.21% (ff_hot) under the transistors, and
its nonlinearity was under 0.004%. Of the 0.05% that remains at tt, 0.04% is the transfer
bench's own estimate, which extrapolates from 19 us after the ramp. Copies of its runs at +-200 fF
taken to 400 us gave 3.56304 mV/fF, 0.008% above the model
(doc/notes/model-transfer-estimate-reach.md). The other corners were not run long.

The CPU time was measured on a machine that other jobs shared, and it moved by up to 20% between
runs of the same bench. The bench as it stood before blanking.sp took 281 s (tt), 211 s (ss_cold)
and 148 s (ff_hot) on the same machine on the same day. blanking.sp alone takes 17 s at tt.

Selected parameters at tt:

| Parameter | Value |
|---|---|
| dn_open_s, dn_close_s | 394.4 ns, 1999.2 ns |
| dp_open_s, dp_close_s | 394.0 ns, 1999.7 ns |
| csa_c1_v_per_ff | 1.19228 mV/fF |
| csa_tau_s, csa_droop_tau_s | 35.2 ns, 1.57 ms |
| gain_g1, gain_tau_s | 2.98331, 20.0 ns |
| inv_k1, inv_tau_s | -0.999997, 24.0 ns |
| switch_r_ohm | 701 Ohm |
| demod_hold_tau_s | 44.3 ns |
| kick(v) | 8.26 mV + 0.0888 v + 0.0181 v^2 - 0.0493 v^3 |
| lpf_r1_ohm, lpf_r2_ohm | 318.5 kOhm, 408.1 kOhm |
| lpf_c1_f, lpf_c2_f | 188.7 pF, 91.9 pF |
