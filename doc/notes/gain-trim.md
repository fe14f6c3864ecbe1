# Gain stage trim

The gain stage sets G = 1 + R2/R1 from three identical rppd units of 76.77 by 4 um (two in R2, one
in R1) and three short segments of the same width. R2G and R1G are equal, so R2 and R1 each carry
their share of segment heads, and R2F is the trim. The cmim corners scale Cf by 1.0992 at ss_cold
and 0.9008 at ff_hot, which leaves S at tt only a narrow band in which both corners stay inside
the window of 3.24 to 3.96 mV/fF. The first four trims aimed for 3.564 mV/fF at tt, with 3.562 to
3.566 accepted (see the Gain budget in the Hacro architecture, section Budgets). Since the fifth
trim we place S so that ss_cold and ff_hot have equal room in the window, which on the extracted
CSA puts S at 3.5645 mV/fF at tt.

## What failed

With R2F at 1.277 um the transfer bench gave 3.599 mV/fF at tt (schematic), and we needed 0.99027
times that gain. G was 3.00008, so R2/R1 had to fall from 2.00008 to 1.97091, which takes about
150 Ohm out of R2. R2F was only 100 Ohm, and about 18 Ohm of that is its two heads, so even a
segment of zero length could not reach the target. The trim range of the old segments ran out at
the low end.

## Fix

R2G and R1G are now 4.5 um (309 Ohm) and R2F is 2.12 um (155 Ohm). R2F can now be shortened by up
to 2.12 um, which is 0.87% of S, and lengthened as far as needed. The units are untouched. R2
still has four segments and R1 two, so the head fraction is the same in both (0.67% and 0.66%).
This matters because the heads have a temperature coefficient of -950 ppm/K against +170 ppm/K
for the body and do not follow the res corner, so unequal fractions would move the ratio between
corners.

| Segment | Length, um | Resistance at tt, Ohm |
|---|---|---|
| R2A, R2B, R1A (units) | 76.77 | 4992.6 |
| R2F (trim) | 2.12 | 154.9 |
| R2G, R1G | 4.5 | 309.1 |

All segments have since become 11 times wider and longer for matching (see the note Gain stage:
R2/R1 mismatch over its budget), and R2F was trimmed again to 16.76 um at 44 um wide. The figures
in the rest of this section are those of the first trim at 4 um.

R2 is 10449 Ohm and R1 is 5302 Ohm, which gives R2/R1 = 1.97091 and G = 2.97091 at tt from the
kit's rppd model (scripts/budget.py works the same figure out from the lengths). The first trial
landed inside the band, so no second one was needed.

## Results

Transfer bench, schematic, with the channel operating-point files written again after the change.
The room is how far the corner's S may move beyond what the Cf corner alone gives before it leaves
the window, and what is left is the distance from the simulated S to the nearer edge.

| Corner | Cf, fF | S from Cf alone, mV/fF | Simulated S, mV/fF | Room, % | Left, % | carrier_centre_mv |
|---|---|---|---|---|---|---|
| tt | 499.77 | 3.5640 | 3.56403 | 9.09 down | 9.09 down | -3.912 |
| ss_cold | 549.33 | 3.2425 | 3.24328 | 0.076 down | 0.101 down | -2.113 |
| ff_hot | 450.18 | 3.9566 | 3.95644 | 0.086 up | 0.090 up | -6.686 |

Against U·G/Cf the channel loses 0.075% at tt, 0.051% at ss_cold and 0.080% at ff_hot, so the
corners differ from tt by -0.024% and +0.005%. Both go the helpful way, which is why a little more
room is left than the Cf corners alone would give. `make budget` prints the same table from the
values.csv of the runs.

## Side effects

R1 and R2 are each about 4% larger, so R1 parallel to R2 rises from 3.40 to 3.52 kOhm and its
thermal noise density by 1.8%. The gain stage's phase margin is 82.9 degrees at tt, against 83.5
before, and the CSA's is 96.7 degrees (amp_loops and csa_loop, tt, schematic). The other corners of these
two benches were not run again.

## Trimming again

S will move again when the CSA bias changes for noise, and once more on the extracted CSA. One
trial is normally enough if the new R2F length is worked out from the measured S. At 44 um wide,
each um of R2F is 5.91 Ohm and changes S by about 0.038%, so the change in length is about
(3.564 / S - 1) x 2650 um. For example, a measured 3.570 mV/fF asks for R2F to be 4.5 um shorter.
At 32.98 um, R2F can be shortened by about 1.2% of S at most.
Run `make channel-nodesets` after every change of the cell and before the channel benches.

## Second trim

With the CSA's bias filters in place and M12 back on IB (see the note CSA bias filter raised the
sensitivity), S at tt was 3.5668 mV/fF, above the accepted band. The extremes of S are now the
crossings of passives and transistors rather than the CI corners. Slow, cold transistors with bcs
passives give the highest S, and fast, hot ones with wcs passives the lowest (doc/records.rst).
Before this trim they stood at 3.9600 and 3.2434 mV/fF, which leaves 0.106% for the trim to place.
We set S at tt to about 3.565 mV/fF, which puts both crossings 0.05% inside the window and is
still inside the accepted band. R2F went from 2.12 to 1.99 um, and G from 2.97091 to 2.96932.

| Run (schematic) | S before, mV/fF | S after, mV/fF | Left after, % |
|---|---|---|---|
| transfer, tt | 3.56678 | 3.56509 | 9.1 down |
| transfer, ss_cold | 3.24558 | 3.24380 | 0.117 down |
| transfer, ff_hot | 3.95836 | 3.95624 | 0.095 up |
| transfer, ff_hot at vdd = 3.0 | 3.95835 | 3.95623 | 0.095 up |
| transfer, ss_cold at temp = 85 | 3.24475 | 3.24299 | 0.092 down |
| transfer, ff_hot_wcs | 3.24344 | 3.24162 | 0.050 down |
| ss_cold_bcs | 3.95998 | 3.95793 | 0.052 up |

The transfer bench stops with "timestep too small" at ss_cold_bcs. The figure before the trim
comes from a copy of it with 1 nF on each plate reference, which gave 3.24555 mV/fF at ss_cold
against the bench's 3.24558 (run folder, not kept). After the trim that copy stopped as well, and
the figure comes from transfer_fine_step in records/, the bench with a 5 ns step cap.

## Third trim

The second trim and the larger R1 and R2 units of the note on the R2/R1 mismatch were made side by
side, each on its own copy of the CSA, and the CSA then got its cascode biases on the filtered lines
too. With all of them together R2F, now 44 um wide, was set from the 0.17% that M12's move takes
off S: 21.38 um, G = 2.9686 in scripts/budget.py.

| Transfer bench (schematic, `signoff sim`, one run per corner) | S, mV/fF | Left, % |
|---|---|---|
| tt | 3.56408 | 9.1 down |
| ss_cold | 3.24292 | 0.090 down |
| ff_hot | 3.95532 | 0.118 up |
| ff_hot at vdd = 3.0 | 3.95523 | 0.120 up |
| ss_cold at temp = 85 | 3.24220 | 0.068 down |

The crossings of passives and transistors were not run again after this trim.

## Fourth trim

The settled-filter estimate now takes the mean of demo - x from an integral on the simulator's own
points (doc/notes/channel-filter-estimate.md). With it the transfer bench read 3.5713 mV/fF at tt
and 3.9641 at ff_hot, over the window, with R2F at 21.38 um (schematic). By the rule above R2F is
now 5.42 um shorter, 15.96 um, and G is 2.9625 in scripts/budget.py. The first trial landed in the
band. Transfer bench, schematic, the crossing rows included:

| Corner | S, mV/fF | carrier_centre_mv |
|---|---|---|
| tt | 3.5640 | -3.946 |
| ss_cold | 3.2429 | -2.212 |
| ff_hot | 3.9560 | -6.635 |
| ff_hot at vdd = 3.0 | 3.9553 | -6.660 |
| ss_cold at temp = 85 | 3.2419 | -4.561 |

A trim on the extracted CSA gave R2F = 32.6 um, because the extraction's wiring across Cf takes
0.62% off S (doc/notes/csa-extracted-channel-cost.md). The channel configuration then still
simulated the CSA's schematic, so the schematic's trim stayed in the cell until the fifth trim.

## Fifth trim

The channel configuration now simulates the drawn CSA from its merged extraction
(doc/notes/csa-merged-extraction.md), and R2F is trimmed on it. The aim is no longer a fixed S at
tt but equal room at the two CI corners, so that ss_cold keeps as much above 3.24 mV/fF as ff_hot
keeps below 3.96 mV/fF, each in % of its own S. With R2F at 15.96 um the transfer bench gave
3.54177, 3.22446 and 3.92848 mV/fF at tt, ss_cold and ff_hot, with ss_cold out of the window. Equal
room asks for S to be multiplied by

(3.24 / 3.22446 + 3.96 / 3.92848) / 2 = 1.00642,

which is 3.5645 mV/fF at tt. scripts/budget.py gives the R2F length for that gain, 32.98 um, and
G = 2.9815. The first trial landed on the target.

| Transfer bench (extracted CSA, other blocks schematic) | R2F 15.96 um, mV/fF | R2F 32.98 um, mV/fF | Left, % | carrier_centre_mv |
|---|---|---|---|---|
| tt | 3.54177 | 3.56450 | 9.10 down | -5.080 |
| ss_cold | 3.22446 | 3.24517 | 0.159 down | -3.078 |
| ff_hot | 3.92848 | 3.95369 | 0.160 up | -8.148 |
| ff_hot at vdd = 3.0 (sensitivity_fast_low_supply) | 3.92788 | 3.95309 | 0.175 up | -8.168 |
| ss_cold at temp = 85 (sensitivity_slow_hot) | 3.22344 | 3.24413 | 0.127 down | -5.708 |

The runs were `signoff sim signoff/hacro.toml transfer --corner ss_cold,ff_hot -j 3` before the
trim (tt from the comparison of the two extractions in doc/records.rst) and
`signoff sim signoff/hacro.toml transfer --corner tt,ss_cold,ff_hot -j 3` after it. Each corner also
runs at 3.0 V and at 85 C for the crossing rows, so each command made three runs per corner, about
1.2 CPU-minutes each. The figures after the trim come from the run at commit ed9acd8, once `make
channel-nodesets` had written the operating-point files again on the merged CSA and the new R2F. The run before those
files were written gave the same figures within 0.00002 mV/fF. `python3 scripts/budget.py --values
RUN/spec/values.csv` prints the room of every corner and of both crossing rows from such a run, and
the factor and R2F length that would balance the two corners.

The crossings of passives and transistors stay inside the window with this trim: 3.95391 mV/fF at
ss_cold_bcs (0.154% below the top) and 3.24593 mV/fF at ff_hot_wcs (0.183% above the bottom), from
the transfer bench of `make crossings` (doc/records.rst, section Crossings). The CI corners are now
the tighter pair, so they set the trim.

The longer R2F adds about 100 Ohm to R2's 10.4 kOhm. After the trim `signoff sim signoff/hacro.toml
amp_loops csa_loop --corner tt` gave the gain stage a phase margin of 84.0 degrees and the CSA 96.50
degrees (extracted CSA, other blocks schematic), with 60.4 degrees as the lowest of the amplifiers
(the VCM buffer). The other corners of these benches and the noise bench were not run again.

## Sixth trim

The settled-filter estimate now takes the carrier period from DP and DN and integrates its period
means exactly (doc/notes/channel-filter-estimate.md). The channel bench showed it within 0.006% of
the final value that a fit of the filter's step response gives from OUT itself. The transfer bench
read with it about 0.06% lower than with the estimate that the fifth trim used.
`signoff sim signoff/hacro.toml transfer --corner tt,ss_cold,ff_hot -j 4` at commit e302904 (R2F
32.98 um, extracted CSA, other blocks schematic) gave 3.56233, 3.24344 and 3.95093 mV/fF, so
ss_cold kept 0.106% and ff_hot 0.229%. The crossing row ss_cold at 85 C gave 3.24242 mV/fF and
ff_hot at 3.0 V 3.95033.

Equal room asks for S to be multiplied by (3.24 / 3.24344 + 3.96 / 3.95093) / 2 = 1.000618, which
puts tt at 3.5645 mV/fF once more, now on the measured-period estimate. scripts/budget.py gives
R2F = 34.63 um for it and G = 2.9834. The figures after this trim are those of the clean-clone
CI run in the README.

## Mismatch

The trim does not cover mismatch. With the units of 4 by 76.77 um, R2/R1 mismatched by 0.10% at one
sigma, more than the 0.03% at 3 sigma that the Gain budget asks for. The note Gain stage: R2/R1
mismatch over its budget gives the larger units that meet it.
