# CSA layout

The charge amplifier hacro_csa is drawn by one Magic script, layout/hacro_csa.tcl, from the kit's
own generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). Every transistor keeps the
generator's ring, so each PMOS sits in a well of its own body net and each NMOS in a substrate tie
ring. The cell measures 421 x 152 um (63,986 um2, signoff figure hacro_csa.area_um2).

![hacro_csa layout](../hacro_csa_layout.png)

## Floorplan

The devices stand in rows, and each row faces a channel of Metal3 tracks on its gate side. The
generators' source and drain strips (Metal2) and one via on each gate line run straight up into
the tracks, and Metal4 trunks join the tracks of a net across channels. The lowest row holds M4
with the IB mirrors, M12 and the settle switches, and the next M3 with the cascode bias and MNR2.
The input pair follows, then MT with the PMOS bias, the PMOS cascodes with M11 and the gate-bias
chains, and at the top the two halves of MR2. The filter resistors and MOS capacitors stand in a
column on the left, and the Miller capacitors on the right.

The input pair is two rows of 100 fingers of 25 um by 0.6 um, facing one gate channel. Two fingers
that share a drain strip make a unit. Units 1 to 48 run ABBA in the upper row and BAAB in the
lower, with A on MASS (drain F1) and B on VCMQ (drain F2), so both sides have one centroid. The
unit at each end is a dummy with gate, drain and source on TAIL. Metal3 bars across the fingers
collect TAIL, F1 and F2. Each row has its own TAIL well ring, and a VSS substrate ring encloses
both rows together with the MASS tracks, CF, CXO, CXG and the pseudo-resistor.

MRA and MRB are drawn as one device of two fingers in one well at X, with the strips OUT, X and
MASS, so the two halves mirror each other about their shared source. CF and the coupling
capacitors sit beside it, right of the pair. SETTLE is used only at the bottom right, about 75 um
from CF and 90 um from the nearest MASS wire, and the CSA has no other digital input.

## Ports

| Port | Layer | Where |
|---|---|---|
| VDD | Metal4 | right trunk |
| VSS | Metal4 | right trunk |
| IB | Metal4 | bottom edge, left |
| MASS | Metal4 | trunk right of the pair, inside the guard ring |
| VCMQ | Metal3 | gate channel, left end |
| SETTLE | Metal4 | bottom edge, right |
| OUT | Metal4 | right trunk |

MASS and VCMQ are not brought to the cell's edge yet.

## Differences from the schematic

Only the fingers differ, and LVS compares total widths. Each side of the pair has 96 fingers of
25 um where the schematic gives 2 x 24 of 50 um, because a 50 um finger has diffusion more than 20 um from
any well tie (LU.a). MF has two fingers of 10 um, MR2 two devices of ten fingers, and MCI and MCP
four fingers of 30 um each. The extracted netlist simulates the drawn fingers. RFI and RFP are the
kit's meander of 40 stripes of 48 um (csa-layout-meander.md).

## Checks

| Command | What it does | Result |
|---|---|---|
| `make layout` | builds build/layout/hacro_csa.gds and the .mag cells | |
| `make pex` | Magic extraction with capacitance only, fingers merged, then an ngspice operating point | OUT at 1.650 V |
| `signoff run signoff/hacro_csa.toml` | DRC, LVS, extraction, the phase-margin row, the planted fault | SIGNOFF PASS |

The planted fault draws MRA and MRB in parallel between OUT and MASS
(tests/faults/pseudo_r_parallel.patch), and LVS refuses it.

## Results on the extracted CSA

Figures from signoff's own extraction (capacitance only). The phase margins come from the
clean-clone CI run's `signoff run signoff/hacro_csa.toml` and `signoff run signoff/hacro.toml`,
after the cascode biases MNC and MPN moved to the filtered lines and M12 back to IB. The supply
current comes from `signoff sim signoff/hacro.toml supply --corner tt` with the layout key set, on
the layout before that change.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| csa_loop.phase_margin_deg, extracted | 96.50 | 107.28 | 89.57 |
| csa_loop.phase_margin_deg, schematic | 96.52 | 105.36 | 90.91 |
| supply.supply_ma, extracted CSA (earlier layout) | 1.9073 | | |
| supply.supply_ma, schematic | 1.907 | | |

The channel configuration still simulates the CSA's schematic (signoff/pending,
csa_extracted_channel).

On the earlier layout, at tt the extracted loop crossed unity at 5.55 MHz with a feedback factor of 0.0935, where the
schematic of this revision gives 4.39 MHz, 0.0843 and 97.03 deg (`signoff sim signoff/hacro.toml
csa_loop --corner tt --schematic`). Most of the change comes from pre_layout=0, which drops the hv
models' own gate fringe and part of their overlap capacitance. The same schematic deck run by hand
with pre_layout=0 gave 6.19 MHz and 0.0987, and the extracted wiring brings them part of the way
back.

The extraction puts 3.76 pF of wiring capacitance in the cell. MASS carries 382 fF, most of it
from the pair's gate lines to TAIL (248 fF) and F1 (76 fF), where the removed estimate was 30 fF.
OUT carries 189 fF. The noise bench has not been run on the extracted CSA.
