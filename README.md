# Hacro

Hacro is a continuous-time capacitance readout channel for a capacitive MEMS accelerometer, built on
IHP SG13G2 with 3.3 V sg13_hv devices only. A 250 kHz square carrier drives the two sensor plates in
antiphase, a charge amplifier on the proof mass turns dC = C1 - C2 into a carrier of amplitude
U·dC/Cf, and a gain stage, a blanked synchronous demodulator and a 3 kHz Sallen-Key bring it back
to DC. The output is OUT = VCM + 3.6 mV/fF · dC over ±200 fF.

VCM is characterised with only its wiring as load (80 fF in the wire estimate). Never decouple or
load it; read it with a high-impedance input. It carries ripple at the carrier from the gain
stage's R1 string, so OUT - VCM equals S·dC as a mean over whole carrier periods.

```
 CLK ─► clockgen ─PH1,PH2─► driver ─► PLATE1 ┐C1          ┌────── Cf 0.5 pF ──────┐
          │  │                 (REFP/REFN rails)          │  ┌─ pseudo-R ─┐        │
          │  │                        PLATE2 ┘C2 ─► MASS ─┴──┤−  (SETTLE) ├────────┴─► gain ×3 ─► demod ─► lpf ─► OUT
          │  │                                  Cp 2 pF      │+   csa     │                         ▲
          │  └── SETTLE (power-up) ───────────────────────── VCMQ                                   │
          └───── DP, DN (blanked phases) ───────────────────────────────────────────────────────────┘
 bias ─► every amplifier, and BIASOK to clockgen      vcm: REFP/REFN divider ─► VCMQ (quiet) and VCM (buffered)
```

## Design

The charge amplifier (hacro_csa) is a two-stage PMOS-input folded cascode with Miller compensation,
a 0.5 pF cap_cmim feedback capacitor and a back-to-back PMOS pseudo-resistor. It is drawn in Magic
(layout/hacro_csa.tcl, 421 x 152 um) and every channel row simulates its extraction. The other
seven cells are xschem schematics with junction areas on every device and estimated wire loads
(netlist/hacro_wires.sp).

Two techniques set the channel apart. The demodulator opens both switches for about 400 ns after
every carrier edge, so the filter only sees the settled carrier. Settle mode drops the
pseudo-resistor to about 13 MOhm for about 51 carrier periods after the bias and a supply-good
detector (near 2.7 V) are both up, and ties VCMQ to its divider meanwhile, so the carrier starts
centred whatever dC is present at power-up. A charge-packet timer of 10 MOS in hacro_clockgen
counts the periods (doc/notes/clockgen-settle-timer.md). The channel's only logic is this
transistor-level clock generator, simulated in every channel run. There is no synthesised logic,
so there is no OpenROAD flow.

The sensitivity is untrimmed in the field, but the design has one trim, the fine segment R2F of the
gain stage. The cap_cmim corners move Cf by about ±10%, which leaves S about 0.3% of room in the
specification's 3.24 to 3.96 mV/fF window, so R2F is set for equal room at ss_cold and ff_hot on
the extracted CSA (doc/notes/gain-trim.md).

The channel has a real-number SystemVerilog model (model/, built by Verilator with `make model`),
one module per block, for runs too long for ngspice: the 41-point linearity sweep, overload
recovery and 100 s noise records (doc/model.md). The model bench of signoff/hacro.toml fits its
parameters from block runs at each corner, on the extracted CSA, and compares the model's
sensitivity with the transistors' (doc/model-parameters.md).

Sensitivity and offset come from a settled-filter estimate, which reads where the filter input says
OUT will settle (scripts/post.py, settled_output), so their runs can stop after 24 us. The channel
bench fits the filter's step response to the tail of each 0.53 ms plateau of OUT, takes the
settling row's final value from that fit, and checks the estimate against it at every corner
(estimate_error_pct).

The drawn CSA enters the channel as build/layout/hacro_csa_pex.spice, which `make pex` writes from
Magic's flat extraction with capacitance and no resistance. scripts/merge_fingers.py joins the
parallel fingers into one device with `M=` (38 MOS in place of 423) and keeps each net's junctions
and every capacitor. At tt it gives the same S within 0.0003% and the same phase margin within
0.001 degree as signoff's own per-finger extraction (doc/records.rst, Merged and per-finger
extraction of the CSA).

## Results

The table comes from one clean-clone `.ci/run` of commit 60b8aac, with an empty HOME, on an
otherwise idle 8-core machine. The View column says what each row simulated. "Extracted CSA" means
the drawn CSA from its merged extraction with every other block from its schematic, with junction
areas and estimated wire loads. "Schematic" marks the two rows whose benches hold no CSA.
csa_phase_margin also runs on the extraction alone in the CSA's own configuration, with the same
figures. The channel configuration ended in SIGNOFF OPEN, with only the model's row open, and the
crossings and CSA configurations in SIGNOFF PASS.

| Row | Figure | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| function_tt | channel.tracking_error_pct | at most 20 % | 1.152 | | | extracted CSA | met |
| function | channel.tracking_error_pct | at most 20 % | 1.152 | 10.007 | 9.957 | extracted CSA | met |
| sensitivity | transfer.sensitivity_mv_per_ff | 3.24 to 3.96 mV/fF | 3.56453 | 3.24545 | 3.95336 | extracted CSA | met |
| sensitivity_fast_low_supply | transfer, ff_hot at 3.0 V | 3.24 to 3.96 mV/fF | | | 3.95276 | extracted CSA | met |
| sensitivity_slow_hot | transfer, ss_cold at 85 C | 3.24 to 3.96 mV/fF | | 3.24442 | | extracted CSA | met |
| noise | noise.input_noise_af (estimate from .noise) | at most 1.5 aF rms | 1.227 | 1.170 | 1.229 | extracted CSA | met |
| noise_stretch | the same, stretch | at most 0.6 aF rms at tt | 1.227 | | | extracted CSA | stretch, missed |
| offset | offset.offset_mv, mean ± 3 sigma of 10 samples | within ±25 mV | -1.11 to 3.02 | -1.06 to 2.39 | -0.92 to 3.06 | extracted CSA | met |
| settling | channel.settling_ms, the later of the two steps | at most 0.5 ms | 0.315 | 0.383 | 0.2545 | extracted CSA | met |
| csa_phase_margin | csa_loop.phase_margin_deg | at least 50 deg | 96.50 | 107.28 | 89.57 | extracted CSA | met |
| amplifier_phase_margin | amp_loops.min_phase_margin_deg | at least 45 deg | 60.43 | 65.40 | 55.48 | schematic | met |
| supply_current | supply.supply_ma | at most 2.2 mA | 1.907 | | | extracted CSA | met |
| startup | startup.startup_us | at most 20 us | 0 | 0 | 0 | schematic | met |
| power_up | power_up.power_up_ms | at most 1 ms | 0.369 | 0.460 | 0.2545 | extracted CSA | met |
| model_sensitivity | model.sensitivity_error_pct | at most 3 % | 0.0496 | 0.0545 | 0.0435 | model, model bench run below | met |
| model_nonlinearity | model.nonlinearity_pct, stretch | under 0.1 % FS at tt | 0.04405 | | | model, model bench run below | stretch, met |

The two model rows do not come from the CI run of 60b8aac, which had no model and left
model_sensitivity open. They come from the model bench, run one corner at a time (`signoff sim
signoff/hacro.toml model --corner CORNER -j 1`) on the circuits, benches and model that the
current tree keeps unchanged since commit 3337eb5 (doc/model-parameters.md, section Results). The
model gave 3.56276, 3.24367 and 3.95165 mV/fF (tt, ss_cold, ff_hot) against the transistors'
3.56452, 3.24544 and 3.95337 mV/fF from the transfer bench on the extracted CSA. The nonlinearity
is over the model's 21 points from -200 to +200 fF at tt. The transistors' seven points at tt
give 0.03147% FS in the same run.

The crossings of passives and transistors are the row sensitivity_crossings of
signoff/hacro_crossings.toml, held to the same 3.24 to 3.96 mV/fF: 3.95354 mV/fF at ss_cold_bcs (ss,
3.0 V, -40 C, bcs passives) and 3.24621 mV/fF at ff_hot_wcs (ff, 3.6 V, 85 C, wcs passives), both
met in the same run.

Sensitivity and offset come from the settled-filter estimate. In the same run the channel bench
found it within 0.0012% (tt), 0.0058% (ss_cold) and 0.0022% (ff_hot) of the 360 mV response from
OUT's fitted final value (estimate_error_pct). The offset samples lay between -0.36 and +2.10 mV.
The start-up figure is 0 because the bias current is within 5% of its final value before each
supply ramp ends. The drawn CSA is 421 x 152 um (63,986 um2) and carries 3756 fF of wiring
capacitance, and it passes signoff's DRC with the kit's KLayout decks and LVS against its
schematic (doc/notes/csa-layout.md, doc/hacro_csa_layout.png).

What is still open stands in signoff/pending, which CI prints:

| Item | Why it is open |
|---|---|
| overload_rearm | settle mode is not re-armed after an overload or a clock that stops during settle mode (design review T2) |
| record_old_start | the start at ±200 fF without settle mode, which settle mode replaces, gave S of about 3.005 mV/fF on the extracted CSA at ss_cold from the partial records, 7% under the 3.24 mV/fF floor; its +200 fF run stopped with "timestep too small" at 579.45 us, so the record has no figure from signoff (`make record/old_start/ss_cold` at commit 71ba064, doc/records.rst, Old start) |
| record_blanking_sweep | on the extracted CSA, S spreads by 0.084% (tt), 0.155% (ss_cold) and 0.079% (ff_hot) over 300 to 600 ns of blanking, against the 0.02% of design review R3; no circuit change was made (`make blanking` at commit 71ba064, doc/records.rst, Blanking sweep; doc/notes/demod-blanking-sweep.md) |

Records kept outside CI are in doc/records.rst: the comparison of the merged extraction with
signoff's own, the crossings, each block's short benches at the crossings, the offset over 100
samples at ss_cold on the extraction (mean ± 3 sigma from -2.89 to +2.81 mV), and the power-up
records.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff's faults check applies to a copy of the
project, rebuilds and judges on the row named. A fault counts only if that row goes from met to
missed.

| Fault | What the patch does | Row | Caught in the run above |
|---|---|---|---|
| undersized_miller | CSA Miller units CC0 to CC3 drawn 4.08 um square instead of 40.8 um, in the schematic and the layout, rebuilt with `make netlists layout pex` | csa_phase_margin | yes, -51.49 to -48.63 deg over the three corners |
| gain_r2_equals_r1 | R2A ends on r2c, so R2 equals R1 and the gain is 2 | sensitivity | yes, 2.176 to 2.651 mV/fF |
| startup_tied_off | gate of the start-up device MS4 on VSS | startup | yes, the bias never starts, so no corner gives a figure |
| dp_dn_swapped | outputs of the DP and DN gates of hacro_clockgen swapped | sensitivity | yes, -3.953 to -3.245 mV/fF |
| pseudo_r_parallel (hacro_csa) | the pseudo-resistor's halves drawn in parallel between OUT and MASS | lvs | yes, LVS finds 20 PMOS in the layout against 21 in the schematic |

The undersized Miller units give -50.08 degrees at tt as well (`signoff sim signoff/hacro.toml
csa_loop` on a patched copy, extracted CSA, doc/notes/fault-undersized-miller-drawn.md). With one
Miller unit of four left in place, csa_phase_margin still gave 80, 87 and 75 degrees on the CSA's
schematic in an earlier run, so that slip would not be caught.

## Using it

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds the Python environment, netlists the leaf cells, draws and extracts the CSA, and runs the channel bench at typical, printing its figures |
| `make test` | builds the model, runs the unit tests of the scripts and the model, then `signoff run` on every configuration in `signoff/`, then the list of open items in `signoff/pending` |

The project needs `signoff`, the sign-off command of this machine, besides ngspice, xschem, Magic,
KLayout, netgen, Verilator 5.046 or later and the ihp-sg13g2 kit under `$PDK_ROOT`. signoff judges
the CSA's DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. A row of `signoff/pending` keyed by a configuration's check or row (such as `hacro:spec:ROW`)
turns that row's failure into `SIGNOFF OPEN`. The rows there now are the project's own (re-arming
settle mode, not built, and two records), which signoff does not judge, so they stay open while
every configuration ends in `SIGNOFF PASS`. The Makefile makes build/venv from requirements.txt with
`/usr/bin/python3` (numpy, scipy and pytest from PyPI).

Other targets: `make layout` draws the CSA into build/layout, `make pex` writes its merged
extraction, `make nodesets` rewrites the benches' operating-point guesses, and `make budget` prints
the budgets beside the last run's figures. `make records`, `make offset100`, `make blanking`,
`make crossings` and `make blocks CORNER=... [AT=vdd=3.0]` run the records kept outside CI, whose
figures are in doc/records.rst. `make model` builds the channel model, and `make model-linearity
PARAMS=FILE` and `make model-noise PARAMS=FILE SECONDS=100` run its records on a parameter file
that the model bench wrote (doc/model.md, section Records).

The datasheet, doc/datasheet.md, gives the pins, the operating conditions, the electrical
characteristics and the main curves.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the eight leaf cells as xschem schematics |
| `model/` | the real-number SystemVerilog model of the channel, one module per block, and its offset spread |
| `layout/` | the CSA's Magic script, its extraction script and the extraction's check deck |
| `netlist/` | the channel `hacro` in SPICE, and its estimated wire loads |
| `benches/` | ngspice decks of the specification's rows, the sensor model and the channel rig |
| `benches/blocks/` | block benches used while sizing |
| `records/` | runs kept outside CI, and the block runs behind the operating-point files |
| `scripts/` | figure extraction, the filter fit, the noise estimate, the finger merge, the budget and the nodeset generator |
| `signoff/` | the locked limits, the project's configurations, their shared includes and the pending list |
| `tests/` | unit tests of the scripts, and `tests/faults/` with the planted faults |
| `doc/` | the datasheet and its plots, the model's documents, the design review, the records and one note per design failure |

## CPU time

The clean-clone `.ci/run` of commit 60b8aac took 24.5 minutes of wall time and 139 CPU-minutes
(user and system time of the whole run, `/usr/bin/time`) on an otherwise idle 8-core machine.
Two later clean-clone runs, of commits 0ee1298 and f6f92cf (documents changed only, the second
with `make test` alone), took 26.7 and 28.7 minutes and 153 and 164 CPU-minutes on the same
machine, so the CPU figure varies by about 15% between runs and is at or just over 150. Their
figures agreed with the table within 0.00002 mV/fF in S and 0.0004 mV in offset, because Magic
writes the extraction's capacitors in another order on each run.
signoff runs the corners and samples side by side, and the channel bench starts two ngspice runs
of its own. Each ngspice run uses one thread. The table gives each bench's runs in that CI run,
with the wall time of each run from its files. Because up to about ten runs shared the eight cores,
a run's wall time is an upper bound of its CPU time, and the column adds up to more than the total.

| Bench | Simulated time per run | Runs | Wall time of the runs, minutes |
|---|---|---|---|
| channel | 0.56 ms | 6 (two at each corner) | 81.9 (13.5 to 13.7 each) |
| power_up | 0.6 ms | 3 | 43.8 (14.5 to 14.7 each) |
| offset | 22 us | 30 (10 samples at each corner) | 17.7 |
| transfer | 2 x 24 us | 5 (three corners and the two crossing rows) | 7.6 |
| noise | .noise and a short transient | 3 | 2.0 |
| supply, amp_loops, csa_loop, startup | | 10 | 1.5 |
| faults (transfer for two faults, csa_loop, startup) | | 12 | 7.3 |
| hacro_crossings (transfer) | 2 x 24 us | 2 | 2.5 |
| hacro_csa (csa_loop, its fault) | | 3 | 0.1 |

A channel run of 0.56 ms took about 13.6 minutes, almost all of it in the kit's PSP models, with
the 10 ns step cap that the kit's models still need at the blanking edges
(doc/notes/channel-step-cap.md). On a 2-core machine the 139 CPU-minutes would take at least 70
minutes of wall time.

## Release

`signoff run --release` ran on each configuration at commit "Pending: the model and its sensitivity
row are built" (extracted CSA, sorted extraction). hacro.toml, hacro_crossings.toml and
hacro_csa.toml each ended in SIGNOFF PASS. The results table above comes from the earlier
clean-clone CI run of 60b8aac, but for its two model rows, which come from the model bench run
named under the table.

A clean-clone `.ci/run` of commit 3e62a4d, whose circuits, benches and model are those of the
release run, passed with an empty HOME on an otherwise idle 8-core machine in 26.0 minutes of wall
time and 152 CPU-minutes (`/usr/bin/time`). hacro.toml (spec 14 of 14, faults 4 of 4),
hacro_crossings.toml and hacro_csa.toml each ended in SIGNOFF PASS, and its model bench gave the
model rows' figures above at every corner, to the last digit printed.
