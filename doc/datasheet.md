# Hacro datasheet (draft)

Hacro is a continuous-time capacitance readout channel for a capacitive MEMS accelerometer on IHP
SG13G2, built from 3.3 V sg13_hv devices only. It drives the two fixed plates of the sensor with a
250 kHz square carrier in antiphase and holds the proof mass at virtual ground with a charge
amplifier. The carrier that the amplifier returns carries dC = C1 - C2, and a gain stage, a blanked
synchronous demodulator and a 3 kHz Sallen-Key filter bring it back to DC. The output is

    OUT = VCM + S · dC,   S = 3.6 mV/fF nominal, over ±200 fF (±0.72 V)

so dC > 0 puts OUT above VCM. VCM is characterised with only its wiring as load (80 fF in the wire
estimate). Never decouple or load it; read it with a high-impedance input. It carries ripple at the
carrier from the gain stage's R1 string, so OUT - VCM equals S·dC as a mean over whole carrier
periods.

The signal passes the charge amplifier and the gain stage as a 250 kHz carrier, so their flicker
noise lands at the carrier after demodulation and is filtered out. Only the demodulator's inverter
and the filter add flicker noise in band.

## Block diagram

```
 CLK ─► clockgen ─PH1,PH2─► driver ─► PLATE1 ┐C1          ┌────── Cf 0.5 pF ──────┐
          │  │                 (REFP/REFN rails)          │  ┌─ pseudo-R ─┐        │
          │  │                        PLATE2 ┘C2 ─► MASS ─┴──┤−  (SETTLE) ├────────┴─► gain ×3 ─► demod ─► lpf ─► OUT
          │  │                                  Cp 2 pF      │+   csa     │                         ▲
          │  └── SETTLE (power-up) ───────────────────────── VCMQ                                   │
          └───── DP, DN (blanked phases) ───────────────────────────────────────────────────────────┘
 bias ─► every amplifier, and BIASOK to clockgen      vcm: REFP/REFN divider ─► VCMQ (quiet) and VCM (buffered)
```

The charge amplifier (hacro_csa) is a two-stage PMOS-input folded cascode with Miller
compensation, a 0.5 pF cap_cmim feedback capacitor and a back-to-back PMOS pseudo-resistor. It is
the one drawn block (421 x 152 um). The other seven cells are schematics.

Two details matter in use. The demodulator opens both of its switches for about 400 ns after every
carrier edge, so the filter only sees the settled carrier. At power-up the clock generator holds
the channel in settle mode for about 51 carrier periods once the bias and the supply (near 2.7 V)
are both up. In settle mode the pseudo-resistor drops to about 13 MOhm and VCMQ is tied to its
divider, so the carrier starts centred whatever dC is present.

## Pins

| Pin | Direction | Level and function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | in | 250 kHz carrier clock, 0 to VDD, 50% duty |
| REFP, REFN | in | plate references, VDD/2 + 0.6 V and VDD/2 - 0.6 V (1.2 V peak to peak) |
| PLATE1, PLATE2 | out | antiphase carriers to the fixed plates, between REFN and REFP |
| MASS | in | proof mass, the charge amplifier's input |
| OUT | out | VCM + S · dC, ±0.72 V about VCM at ±200 fF |
| VCM | out | buffered mid-point of REFP and REFN, the zero of OUT. No load: only its wiring (80 fF in the wire estimate). Never decouple or load it; read it with a high-impedance input. It ripples at the carrier, so OUT - VCM equals S·dC as a mean over whole carrier periods |

## Operating conditions

Every figure below was simulated under these conditions, which the testbenches set up
(benches/rig.inc and benches/sensor.inc).

| Condition | Value |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 85 °C |
| Sensor | C1 = 0.5 pF + dC/2 (PLATE1 to MASS), C2 = 0.5 pF - dC/2 (PLATE2 to MASS), 2 pF from MASS to VSS |
| Full scale | dC from -200 to +200 fF |
| CLK | from a CMOS driver on VDD through 200 Ohm, 5 ns edges |
| REFP, REFN | VDD/2 ± 0.6 V, each through 10 Ohm with 1 nF to ground |
| OUT load | 10 pF |
| VCM load | none: only its wiring, 80 fF in the wire estimate of the channel benches (netlist/hacro_wires.sp). Never decouple or load VCM; read it with a high-impedance input. |

The VCM buffer drives the gain stage's R1 string, which draws the carrier current, so VCM carries
ripple at the carrier while OUT does not, and OUT - VCM equals S·dC as a mean over whole carrier
periods. The amplifier phase-margin row reads the VCM buffer with the channel's blocks as its only
load, without the wire estimate.

The 1 nF on each reference stands for a board's decoupling. Each plate edge draws about 1 pC from
a reference, and with only 10 pF on it the channel stalled at ss_cold.

The three corners of the table are tt (typical transistors and passives, 3.3 V, 27 °C), ss_cold
(slow transistors, worst-case passives, 3.0 V, -40 °C) and ff_hot (fast transistors, best-case
passives, 3.6 V, 85 °C).

## Electrical characteristics

The figures of every row but the two model rows come from one clean-clone CI run (`.ci/run`) of
commit 60b8aac, the run of the README's results table. The model rows come from the model bench run
that section Model rows names. The View column says what was simulated. "Extracted CSA" is the drawn
charge amplifier from its merged extraction, with every other block from its schematic with junction
areas and estimated wire loads. "Schematic" rows have no charge amplifier in their bench. "Model"
rows come from the real-number model, with parameters fitted to block runs on the extracted CSA and
the other schematics. The sensitivity and offset come from the settled-filter estimate (the README,
section Design), which agreed with OUT's fitted final value within 0.006% in the same run.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| Sensitivity S | slope from -200 to +200 fF, untrimmed | 3.24 to 3.96 mV/fF | 3.56453 | 3.24545 | 3.95336 | extracted CSA |
| Sensitivity, ff at 3.0 V and 85 °C | as above | 3.24 to 3.96 mV/fF | | | 3.95276 | extracted CSA |
| Sensitivity, ss at 3.0 V and 85 °C | as above | 3.24 to 3.96 mV/fF | | 3.24442 | | extracted CSA |
| Tracking error | worst plateau (0 and ±100 fF) against 3.6 mV/fF · dC, in % of 360 mV | at most 20 % | 1.152 % | 10.007 % | 9.957 % | extracted CSA |
| Input-referred noise | 1 to 100 Hz, estimate from .noise | at most 1.5 aF rms | 1.227 aF | 1.170 aF | 1.229 aF | extracted CSA |
| Output offset, min | dC = 0, mean - 3 sigma of 10 mismatch samples | -25 mV or more | -1.11 mV | -1.06 mV | -0.92 mV | extracted CSA |
| Output offset, typ | mean of the same samples | | 0.96 mV | 0.67 mV | 1.07 mV | extracted CSA |
| Output offset, max | mean + 3 sigma of the same samples | 25 mV or less | 3.02 mV | 2.39 mV | 3.06 mV | extracted CSA |
| Settling | to 2% after a ±100 fF step, the later of the two | at most 0.5 ms | 0.315 ms | 0.383 ms | 0.2545 ms | extracted CSA |
| Power-up | from zero state and a 10 us supply ramp, +200 fF held, until OUT stays within 2% FS of its final value | at most 1 ms | 0.369 ms | 0.460 ms | 0.2545 ms | extracted CSA |
| CSA phase margin | with the sensor and the gain stage as load | at least 50° | 96.50° | 107.28° | 89.57° | extracted CSA |
| Other amplifiers' phase margin | the least of the gain stage, demodulator inverter, filter and VCM buffer | at least 45° | 60.43° | 65.40° | 55.48° | schematic |
| Supply current | mean over whole carrier periods, 3.3 V, dC = 0 | at most 2.2 mA | 1.907 mA | | | extracted CSA |
| Bias start-up | bias current within 5% after the supply ramp | at most 20 us | 0 us | 0 us | 0 us | schematic |
| Model sensitivity | against the transistors, model parameters from block runs at the same corner | within 3 % | 0.0496 % | 0.0545 % | 0.0435 % | model (model bench, see Model rows) |
| Model nonlinearity | largest deviation from the best-fit line over 21 points from -200 to +200 fF, stretch | under 0.1 % FS at tt | 0.04405 % FS | | | model (model bench, see Model rows) |

The typical offset is the mean of the samples, taken here as the middle of the ±3 sigma range.
The offset samples themselves lay between -0.36 and +2.10 mV. A start-up of 0 means that the bias
current was within 5% of its final value before the supply ramp ended. The noise figure is an
estimate, because ngspice has no periodic noise analysis. It adds the charge amplifier and gain
stage at the carrier harmonics, weighted by the demodulator's blanked windows, to the demodulator's
inverter and the filter in band.

Over 100 mismatch samples at ss_cold (a record outside CI, doc/records.rst), the offset's mean ± 3
sigma ran from -2.89 to +2.81 mV. The crossings of slow transistors with best-case passives
(ss_cold_bcs) and fast transistors with worst-case passives (ff_hot_wcs) gave 3.95354 and 3.24621
mV/fF in the same CI run.

### Model rows

The channel has a real-number SystemVerilog model, built by Verilator (doc/model.md). The model
bench fits its parameters from block runs at each corner, runs the transfer bench on the
transistors (extracted CSA) and the model on the fitted file, and compares the two sensitivities
(doc/model-parameters.md). The rows come from that bench, run one corner at a time (`signoff sim
signoff/hacro.toml model --corner CORNER -j 1`) on the circuits, benches and model that the
current tree keeps unchanged since commit 3337eb5 (doc/model-parameters.md, section Results).

| Figure | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|
| Sensitivity of the transistors, mV/fF | 3.56452 | 3.24544 | 3.95337 | extracted CSA |
| Sensitivity of the model, mV/fF | 3.56276 | 3.24367 | 3.95165 | model |
| Model sensitivity error, % | 0.0496 | 0.0545 | 0.0435 | model |
| Model nonlinearity, 21 points, % FS | 0.04405 | 0.04829 | 0.03282 | model |
| Transistors' nonlinearity, 7 points, % FS | 0.03147 | | | extracted CSA |

Most of the 0.05% at tt is the transfer bench's own estimate, which extrapolates from 19 us after
the dC ramp: copies of its runs at ±200 fF taken to 400 us lie 0.008% above the model at tt
(doc/notes/model-transfer-estimate-reach.md). The other corners were not run long.

## Plots

Every plot is made by scripts/plots.py through `make plots`, which reads the runs under
build/records (each path is a make variable). The runs behind the first four plots are the
commands named in each caption, which `make datasheet-records` also runs, each bench once at tt
into build/records/datasheet. They ran on the circuit of commit 59e21a7, whose circuit and benches
are those of 60b8aac, and gave the same figures as the CI run in the table above.

### Step response

![Step response](hacro_step.png)

OUT - VCM after dC steps from 0 to +100 fF and from 0 to -100 fF (a 1 us ramp at 24 us), at tt,
extracted CSA. The shaded bands are ±2% of each run's final value from the fit of the filter's
step response, and the dotted line is where the settling row reads 0.315 ms after the step (both
steps). The final values are 356.74 and -356.26 mV. Run: `signoff sim signoff/hacro.toml channel
--corner tt --out build/records/datasheet/channel`, 11.0 minutes of wall time for its two ngspice
runs side by side. Plot: `scripts/plots.py step`.

### Power-up

![Power-up from zero state](hacro_power_up.png)

The channel from zero state with a 10 us supply ramp and +200 fF held, at tt, extracted CSA. SETTLE
rises once the bias and the supply are up and falls at 213 us. OUT then comes in from below and
stays within 2% of full scale of its final value from 0.369 ms (blue dotted line), which is the
power_up row's figure. The grey trace is the carrier at the CSA output. Run: `signoff sim
signoff/hacro.toml power_up --corner tt --out build/records/datasheet/power_up`, 13.3 minutes of
wall time. Plot: `scripts/plots.py power_up`.

### Noise

![Input-referred noise density](hacro_noise.png)

Input-referred noise density from 1 to 100 Hz at tt, extracted CSA, as the noise row estimates it
from .noise. The chopped CSA and gain stage enter as one white density at baseband, after the
demodulator's blanked windows (duty 0.8025) and the filter's averaging. The demodulator's inverter
in its DN state and the filter are taken from an in-band .noise run at OUT. Both are referred to
the input by the chain's sensitivity at the carrier (3.5528 mV/fF). The rms figures in the legend
are over 1 to 100 Hz and add up to the row's 1.227 aF. The back end gives 84% of the mean square,
mostly as flicker noise. Run: `signoff sim signoff/hacro.toml noise --corner tt --out
build/records/datasheet/noise`. Plot: `scripts/plots.py noise`.

### CSA loop gain

![CSA loop gain and phase](hacro_csa_loop.png)

Loop gain of the charge amplifier with the sensor and the gain stage's input as load, at tt,
extracted CSA, opened at OUT by Blackman's formula as in the csa_loop bench. It crosses 0 dB at
5.5 MHz with 96.5° of phase margin. Run: `signoff sim records/hacro_records.toml csa_loop_curve
--corner tt --out build/records/datasheet/csa_loop_curve`, a copy of the csa_loop bench that also
writes the curve. Plot: `scripts/plots.py loop`.

### Transfer curve

The transfer curve plots OUT - VCM against dC over ±200 fF, with each point's deviation from its
best-fit line, from the model's 41-point linearity sweep at tt (`make model-linearity`) and the
transistors' seven points at tt from the model bench (extracted CSA). Both ran on the tt parameter
file of the model bench run of section Model rows. The sweep gave 3.562756 mV/fF between the ends
and 0.0465% FS of nonlinearity (model, doc/model.md, section Records). The seven points and each
set's deviations at them are in doc/model-parameters.md, section Results. The point files of these
runs are build outputs and were not kept, so doc/hacro_transfer.png is not drawn yet.
`scripts/plots.py transfer` draws it from the sweep's linearity_points.txt and the bench's
transistor_points.txt (`make plots` with MODEL_POINTS and TRANSISTOR_POINTS set to those files).

## Layout

![hacro_csa layout](hacro_csa_layout.png)

The charge amplifier measures 421 x 152 um (63,986 um2) and carries 3756 fF of wiring capacitance
in its extraction. It passes signoff's DRC with the kit's KLayout decks and LVS against its
schematic. The picture is drawn from build/layout/hacro_csa.gds by scripts/layout_png.py
(`make doc/hacro_csa_layout.png`) and shows the wells, diffusion, poly, the metals and the MIM
plates.

## Open items

These are the items that signoff/pending lists as open.

| Item | State |
|---|---|
| Re-arming settle mode | Settle mode is not re-armed after an overload, or after a clock that stops during settle mode. |
| Start without settle mode | Started at ±200 fF without settle mode at ss_cold, S is about 3.005 mV/fF on the extracted charge amplifier from the partial records, 7% under the 3.24 mV/fF floor. The +200 fF run stopped with "timestep too small" at 579.45 us, so the record has no figure from signoff. Run: `make record/old_start/ss_cold` at commit 71ba064 (doc/records.rst, Old start). |
| Blanking sweep | Over 300 to 600 ns of blanking, S spreads by 0.084% (tt), 0.155% (ss_cold) and 0.079% (ff_hot) on the extracted charge amplifier, against the 0.02% that the design review set. No circuit change was made. Run: `make blanking` at commit 71ba064 (doc/records.rst, Blanking sweep). |

The noise stretch row (0.6 aF rms at tt) is missed, at 1.227 aF. The model nonlinearity stretch
row (under 0.1% FS at tt) is met, at 0.04405% FS.
