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
Settle mode drops the charge amplifier's pseudo-resistor to about 13 MOhm for about 51 carrier
periods after the bias and a supply-good detector (near 2.7 V) are both up, and ties VCMQ to its
divider meanwhile, so the carrier starts centred whatever dC is present at power-up. A charge-packet
timer of 10 MOS in hacro_clockgen counts the periods (doc/notes/clockgen-settle-timer.md).

The channel's only logic is this transistor-level clock generator, simulated in every channel
record. There is no synthesised logic, so there is no OpenROAD flow.

## Results

The table comes from the clean-clone `.ci/run` of commit 2674493, with an empty HOME, on this
8-core machine: `signoff run signoff/hacro.toml` (the channel, on the schematic netlists with
junction areas and estimated wire loads) and `signoff run signoff/hacro_csa.toml` (the drawn CSA
alone, on its capacitance-only extraction). The channel configuration ended in SIGNOFF OPEN, with
only the model's row open, and the CSA's configuration in SIGNOFF PASS. No clean-clone run of this
revision has completed. The one started on commit 2f61622, with the channel on the extracted CSA,
was stopped when its channel runs passed signoff's 60 minutes (doc/notes/csa-extracted-channel-cost.md).

Since that run the circuit changed in three ways, each checked with `signoff sim` on the schematic.
The settled-filter estimate takes the mean of demo - x from its integral on the simulator's own
points, which raised S by about 0.2%, so R2F was trimmed again to 15.96 um. The transfer bench now
gives 3.5640, 3.2429 and 3.9560 mV/fF at tt, ss_cold and ff_hot, and the crossing rows 3.9553
(ff_hot at 3.0 V) and 3.2419 (ss_cold at 85 C). SETTLE is released about 0.6 us later, near the
middle of a half period, so power_up leaves the carrier -5.0, -0.2 and +0.6 mV from VCMQ
(doc/notes/clockgen-settle-release.md, power_up at 0.370, 0.462 and 0.267 ms). Every MOS carries
the junction areas and perimeters of the kit's own formula (doc/notes/junction-perimeters.md). The
channel bench at ff_hot with the new estimate gave an estimate_error_pct of 0.005%. The table's
other rows have not run again since.

Sensitivity, offset and the step's final value are read from the settled-filter estimate. In the
run of the table the channel bench found it 0.12% (tt), 0.05% (ss_cold) and 0.29% (ff_hot) of the
360 mV response from OUT at the end of each 0.53 ms plateau (signoff/pending, estimate_agreement).
Offsets are the worse of mean - 3 sigma and mean + 3 sigma over 10 mismatch samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | channel.tracking_error_pct | at most 20 % | 1.026 | | | met |
| function | channel.tracking_error_pct | at most 20 % | 1.026 | 9.939 | 10.17 | met |
| sensitivity | transfer.sensitivity_mv_per_ff | 3.24 to 3.96 mV/fF | 3.5641 | 3.2429 | 3.9553 | met |
| sensitivity_fast_low_supply (own) | transfer, ff_hot at 3.0 V | 3.24 to 3.96 mV/fF | | | 3.9552 | met |
| sensitivity_slow_hot (own) | transfer, ss_cold at 85 C | 3.24 to 3.96 mV/fF | | 3.2422 | | met |
| noise | noise.input_noise_af | at most 1.5 aF rms | 1.308 | 1.235 | 1.326 | met |
| noise_stretch | noise.input_noise_af | at most 0.6 aF rms at tt | 1.308 | | | stretch, missed |
| offset | offset.offset_mv | within ±25 mV | -1.69 to 2.88 | -1.47 to 2.62 | -1.96 to 3.05 | met, samples from -0.88 to +1.68 mV |
| settling | step.settling_ms | at most 0.5 ms | 0.322 | 0.390 | 0.2605 | met |
| csa_phase_margin | csa_loop.phase_margin_deg | at least 50 deg | 96.52 | 105.36 | 90.91 | met |
| csa_phase_margin, extracted CSA | csa_loop.phase_margin_deg | at least 50 deg | 96.50 | 107.28 | 89.57 | met |
| amplifier_phase_margin | amp_loops.min_phase_margin_deg | at least 45 deg | 60.44 | 65.40 | 55.48 | met |
| supply_current | supply.supply_ma | at most 2.2 mA | 1.907 | | | met |
| startup | startup.startup_us | at most 20 us | 0 | 0 | 0 | met |
| power_up | power_up.power_up_ms | at most 1 ms | 0.370 | 0.462 | 0.269 | met |
| model_sensitivity | model.sensitivity_error_pct | at most 3 % | | | | not built, pending |

The start-up figure is 0 because the bias current is within 5% of its final value before each
supply ramp ends. In the run of the table the power_up record ended with the CSA carrier -31 mV
(tt), -17 mV (ss_cold) and -50 mV (ff_hot) from VCMQ, which the later release of SETTLE mends (see
above). The gain stage's trim and the reasons for it are in doc/notes/gain-trim.md.

The drawn CSA (doc/notes/csa-layout.md, doc/hacro_csa_layout.png) is 421 x 152 um and passes the
kit's KLayout DRC decks and LVS against the schematic. Its MASS node carries 382 fF of wiring
against the 30 fF that the channel's wire-load estimate gives it.

## Planted faults

Each fault is a patch in `tests/faults/` that the faults check applies to a copy of the project
before it rebuilds the netlists and runs the row named. A fault counts only if that row goes from
met to missed. All four were caught in the clean-clone CI run above, and the layout fault of the
CSA's configuration (the pseudo-resistor's halves drawn in parallel) was refused by LVS there. The
figures with each fault come from an earlier run of the faults check alone, on the gain stage before
its last trim (schematic):

| Fault | What the patch does | Row | Figure with the fault (tt, ss_cold, ff_hot) |
|---|---|---|---|
| undersized_miller | CSA Miller units CC0 to CC3 drawn 4.08 um square instead of 40.8 um | csa_phase_margin | -38.07, -38.23, -34.53 deg |
| gain_r2_equals_r1 | R2A ends on r2c, so R2 equals R1 and the gain is 2 | sensitivity | 2.4055, 2.1882, 2.6699 mV/fF |
| startup_tied_off | gate of the start-up device MS4 on VSS | startup | no figure, the bias stays under 1 nA |
| dp_dn_swapped | outputs of the DP and DN gates of hacro_clockgen swapped | sensitivity | -3.5640, -3.2422, -3.9559 mV/fF |

With one Miller unit of four left in place, csa_phase_margin still gave 80, 87 and 75 degrees, so
that slip would not be caught.

## Using it

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells and runs the channel bench at typical, printing its figures |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the list of open items in `signoff/pending` |

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem, Magic,
KLayout, netgen and the ihp-sg13g2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While items stay in `signoff/pending`, the last line is `SIGNOFF OPEN`.

Other targets: `make nodesets` rewrites the channel benches' operating-point files, and `make budget`
prints the budgets beside the last run's figures. `make records`, `make offset100`, `make blanking`
and `make crossings` run the recorded checks kept outside CI, whose figures are in doc/records.rst.
`make layout` draws the CSA into build/layout, and `make drc`, `make lvs` and `make pex` check it with
the kit's KLayout decks, Magic with netgen, and a capacitance-only extraction that ngspice solves.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the eight leaf cells as xschem schematics |
| `layout/` | the CSA's Magic script, its extraction script, the netgen set-up and the extraction's check deck |
| `netlist/` | the channel `hacro` in SPICE, and its estimated wire loads |
| `benches/` | ngspice decks of the specification's rows, the sensor model and the channel rig |
| `benches/blocks/` | block benches used while sizing |
| `records/` | runs kept outside CI, and the block runs behind the operating-point files |
| `scripts/` | figure extraction, the noise estimate, the budget and the nodeset generator |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | unit tests of the measurement and budget scripts |
| `tests/faults/` | the planted faults, as patches |
| `doc/` | the design review, the records and one note per design failure |

## CPU time

The clean-clone `.ci/run` of commit 2674493 took 57 minutes of wall time and 335 CPU-minutes on this
8-core machine (`time` over the whole run). signoff ran the corners side by side and the channel
bench starts two ngspice runs of its own, so up to 11 simulations shared the 8 cores, and each run
took about 1.5 times the CPU that it takes alone. The CI is therefore far over the 120 CPU-minutes
that a 2-core machine allows (signoff/pending, ci_time). The CPU per bench was not recorded in that
run. Single runs timed while designing, on the schematic, each with two to seven other simulations
on the machine:

| Bench (one corner) | Simulated time | CPU-minutes | Run |
|---|---|---|---|
| channel, two runs | 2 x 0.56 ms | 38 (tt) | `signoff sim ... channel --corner tt` |
| step | 0.55 ms | 19.4 (ss_cold) | `signoff sim ... step --corner ss_cold` |
| supply | 25 us | 0.6 (tt) | ngspice with rusage, alone |
| transfer, two runs | 2 x 24 us | about 1.5 (tt) | earlier timed run |
| one offset sample | 22 us | about 0.5 (tt) | earlier timed run |

The plan estimated 5 to 12 CPU-minutes per simulated millisecond. The channel costs about 23
CPU-minutes per simulated millisecond when it runs alone (supply deck at tt, 34 s for 25 us) and
about 35 with the machine loaded. A time point takes about 5 ms of CPU, almost all of it in the
kit's PSP models, and a carrier period takes about 900 accepted and 220 rejected points, because the
10 ns step cap is still needed (doc/notes/channel-step-cap.md, which lists what was tried to lift
it). No run in CI is longer than 0.6 ms of simulated time, but at the loaded rate the channel,
step and power_up runs each take 19 to 22 CPU-minutes, over the 12 that three corners on two cores
would allow.

The faults check adds the transfer bench at three corners for each of the two faults on the
sensitivity row, and AC and start-up runs that cost seconds; in this run it took 231 s of wall
time.
