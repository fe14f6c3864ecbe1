# Hacro

Hacro is a continuous-time capacitance readout channel for a capacitive MEMS accelerometer, built on
IHP SG13G2 with 3.3 V sg13_hv devices only. A 250 kHz square carrier drives the two sensor plates in
antiphase, a charge amplifier on the proof mass turns dC = C1 - C2 into a carrier of amplitude
U·dC/Cf, and a gain stage, a blanked synchronous demodulator and a 3 kHz Sallen-Key bring it back
to DC. The output is OUT = VCM + 3.6 mV/fF · dC over ±200 fF.

```
 CLK ─► clockgen ─PH1,PH2─► driver ─► PLATE1 ┐C1          ┌────── Cf 0.5 pF ──────┐
          │  │                 (REFP/REFN rails)          │  ┌─ pseudo-R ─┐        │
          │  │                        PLATE2 ┘C2 ─► MASS ─┴──┤−  (SETTLE) ├────────┴─► gain ×3 ─► demod ─► lpf ─► OUT
          │  │                                  Cp 2 pF      │+   csa     │                         ▲
          │  └── SETTLE (power-up) ───────────────────────── VCMQ                                   │
          └───── DP, DN (blanked phases) ───────────────────────────────────────────────────────────┘
 bias ─► every amplifier, and BIASOK to clockgen      vcm: REFP/REFN divider ─► VCMQ (quiet) and VCM (buffered)
```

The two techniques that set the channel apart are both in this circuit. The demodulator opens both
switches for about 400 ns after every carrier edge, so the filter only sees the settled carrier.
Settle mode drops the charge amplifier's pseudo-resistor to about 13 MOhm for 96 carrier periods
after the bias and a supply-good detector (near 2.7 V) are both up, so the carrier starts centred
whatever dC is present at power-up.

## Results

Every figure below comes from one `signoff run signoff/hacro.toml` on a clean clone (the CI run of
this revision), on the schematic netlists with junction areas and estimated wire loads. Nothing has
been drawn or extracted yet. Offsets are the worse of mean - 3 sigma and mean + 3 sigma over 10 mismatch samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | channel.tracking_error_pct | at most 20 % | 3.263 | | | met |
| function | channel.tracking_error_pct | at most 20 % | 3.263 | 11.87 | 7.226 | met |
| sensitivity | transfer.sensitivity_mv_per_ff | 3.24 to 3.96 mV/fF | 3.600 | 2.831 | 3.998 | unmet, pending |
| noise | noise.input_noise_af | at most 1.5 aF rms | no figure | no figure | no figure | pending |
| offset | offset.offset_mv | within ±25 mV | 2.991 | -3.303 | 4.037 | met |
| settling | step.settling_ms | at most 0.5 ms | 0.303 | 0.2985 | 0.259 | met |
| csa_phase_margin | csa_loop.phase_margin_deg | at least 50 deg | 96.79 | 105.7 | 91.13 | met |
| amplifier_phase_margin | amp_loops.min_phase_margin_deg | at least 45 deg | 66.33 | 76.41 | 57.22 | met |
| supply_current | supply.supply_ma | at most 2.2 mA | 1.850 | | | met |
| startup | startup.startup_us | at most 20 us | 0 | 0 | 0 | met |
| power_up | power_up.power_up_ms | at most 1 ms | no figure | no figure | | pending, outside CI |
| model_sensitivity | model.sensitivity_error_pct | at most 3 % | | | | not built, pending |

The start-up figure is 0 because the bias current is within 5% of its final value before each
supply ramp ends (10.1 uA at tt, 7.2 uA at ss_cold, 14.0 uA at ff_hot). The noise bench prints no
figure because its operating point does not converge yet; the block benches put the estimate near
1.2 aF at tt. The power_up bench is run outside CI and has not completed. The reasons for each
open row are in `signoff/pending`, which `make test` prints.

## Using it

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells and runs the channel bench at typical, printing its figures |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the list of open items in `signoff/pending` |

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem and the
ihp-sg13g2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. While items stay in `signoff/pending`, the last line is `SIGNOFF OPEN`.

Other targets: `make nodesets` rewrites the channel benches' operating-point files, `make records` runs the
recorded checks kept outside CI, and `make budget` prints the budgets beside the last run's figures.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the eight leaf cells as xschem schematics |
| `netlist/` | the channel `hacro` in SPICE, and its estimated wire loads |
| `benches/` | ngspice decks of the specification's rows, the sensor model and the channel rig |
| `benches/blocks/` | block benches used while sizing |
| `records/` | runs kept outside CI, and the block runs behind the operating-point files |
| `scripts/` | figure extraction, the noise estimate, the budget and the nodeset generator |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | the design review, the records and one note per design failure |

## CPU time

Wall time of one run at tt in the same CI run, with up to eight runs sharing eight cores (the step runs ended with three), against the
plan's estimate of 5 to 12 CPU minutes per simulated millisecond.

| Bench | Simulated | Wall time of one run | Per simulated ms |
|---|---|---|---|
| channel | 3 runs of 70 us | 1201 s | 95 min |
| transfer | 2 runs of 30 us | 404 s | 112 min |
| offset | 30 us a sample | 179 s | 99 min |
| step | 400 us | 1564 s | 65 min |
| supply | 25 us | 113 s | |
| noise | .ac and .noise, 14 us of the clock generator | 108 s | |
| amp_loops | .ac | 17 s | |
| csa_loop | .ac | 4 s | |
| startup | the bias alone, 40 us and 1.05 ms | 2 s | |

The channel costs ten times the plan's estimate. The kit's PSP model takes about 7 us per device
evaluation in ngspice, the clock generator alone has 226 devices, and every channel run needs a 10 ns
step cap (doc/notes/channel-step-cap.md). The records were cut to fit: plateaus start from a preset
filter, and the sensitivity and offset are read from the settled filter input (scripts/post.py).
The whole CI run took 48 minutes on this 8-core machine (237 CPU minutes). A 2-core machine would take about two hours, which is over the CI limit.
