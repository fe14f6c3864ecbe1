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

Every figure below comes from one clean-clone `.ci/run` of the circuits and benches before the
charge amplifier was drawn (`signoff run signoff/hacro.toml`), on the schematic netlists with
junction areas and estimated wire loads. The channel configuration now simulates the CSA's
extracted layout instead, and the table has not been run again on it. The sensitivity, offset and
the step's final value are read from the settled-filter estimate, which the channel bench shows to differ from OUT itself
by 0.23 to 0.26% (signoff/pending, estimate_agreement). Offsets are the worse of mean - 3 sigma and
mean + 3 sigma over 10 mismatch samples at each corner. That run ended in SIGNOFF FAIL because the
two failures at ss_cold below were not yet in signoff/pending; they are listed now.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | channel.tracking_error_pct | at most 20 % | 0.7212 | | | met |
| function | channel.tracking_error_pct | at most 20 % | 0.7212 | no figure | 10.22 | pending: ss_cold run stopped (timestep too small) |
| sensitivity | transfer.sensitivity_mv_per_ff | 3.24 to 3.96 mV/fF | 3.5665 | 3.2452 | 3.9579 | met |
| noise | noise.input_noise_af | at most 1.5 aF rms | 3.020 | no figure | 3.150 | unmet, pending |
| offset | offset.offset_mv | within ±25 mV | met | met | met | met, samples from -1.1 to +1.4 mV |
| settling | step.settling_ms | at most 0.5 ms | 0.3215 | no figure | 0.2600 | pending: ss_cold record too short |
| csa_phase_margin | csa_loop.phase_margin_deg | at least 50 deg | 96.67 | 105.56 | 91.03 | met |
| amplifier_phase_margin | amp_loops.min_phase_margin_deg | at least 45 deg | 66.33 | 76.41 | 57.22 | met |
| supply_current | supply.supply_ma | at most 2.2 mA | 1.907 | | | met |
| startup | startup.startup_us | at most 20 us | 0 | 0 | 0 | met |
| power_up | power_up.power_up_ms | at most 1 ms | 0.3691 | 0.4508 | 0.2665 | met |
| model_sensitivity | model.sensitivity_error_pct | at most 3 % | | | | not built, pending |

The drawn CSA (doc/notes/csa-layout.md) is 421 x 152 um and passes DRC and LVS. On its extracted
netlist the csa_loop phase margin is 97.28 deg at tt, 108.19 at ss_cold and 90.27 at ff_hot
(`signoff run signoff/hacro_csa.toml`), and the supply bench at tt gives 1.9073 mA
(`signoff sim signoff/hacro.toml supply --corner tt`).

The start-up figure is 0 because the bias current is within 5% of its final value before each
supply ramp ends. The noise fix (RC filters on the CSA's bias lines, 1.305 aF at tt on a block of
work not yet in this revision) has not run at the other corners.

Since that run, the CSA's bias filters raised S by about 0.2% and took ff_hot over the window, and
the gain stage got larger resistors for matching (doc/notes/gain-ratio-mismatch.md) with R2F trimmed
again. On this revision the transfer bench gives 3.5640 mV/fF at tt, 3.2422 at ss_cold and 3.9559 at
ff_hot, and the least margin of amp_loops is 55.48 deg at ff_hot (`signoff sim`, schematic). The
other rows have not run again since.

## Planted faults

Each fault is a patch in `tests/faults/` that the faults check applies to a copy of the project
before it rebuilds the netlists and runs the row named. A fault counts only if that row goes from
met to missed. All four were caught in one run of the faults check on this revision (schematic):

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

Other targets: `make nodesets` rewrites the channel benches' operating-point files, `make records` runs the
recorded checks kept outside CI, and `make budget` prints the budgets beside the last run's figures.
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

The clean-clone `.ci/run` took 27 minutes on this 8-core machine and 149 CPU-minutes in all. Single
runs cost, on the schematic: the channel bench 1.25 ms simulated, about 31 CPU-minutes at tt (25
CPU-minutes per simulated ms); power_up 0.8 ms, about 24 CPU-minutes (31 per ms); transfer two runs
of 24 us, about 1.5 CPU-minutes; an offset sample of 22 us, about 0.5 CPU-minutes; supply 25 us,
about 0.5 CPU-minutes (timed single runs at tt while designing). The plan estimated 5 to 12
CPU-minutes per simulated millisecond.

The kit's PSP models cost the same at every time point whether a device switches or not, so the
channel's cost per point follows its MOS count (220 since the settle counter became a timer of
10 MOS, about 4 to 5 ms of CPU per point). Channel runs still need the 10 ns step cap
(doc/notes/channel-step-cap.md), which gives 1,100 to 1,300 points per carrier period. No record
starts from a preset filter any more, and the function, step and power_up rows wait for the filter
itself, so the whole CI is over the 120 CPU-minutes that a 2-core machine would need. This is listed
in signoff/pending (ci_time).

The faults check adds about 10.5 CPU-minutes to a whole run, because it reuses the clean rows of
the same run. It reruns the transfer bench at three corners for each of the two faults on the
sensitivity row, and the AC and start-up benches cost seconds. The figure comes from a timed run of
the faults check alone on a configuration with only its three rows (16.9 CPU-minutes), less a run
of those rows alone (6.5 CPU-minutes), with two cores.
