Records
=======

Runs that are too long for CI, or that feed generated files, are kept here with their results. They
are started with ``make records``, ``make offset100``, ``make blanking``, ``make crossings``,
``make blocks`` and ``make nodesets``. Unless a figure says otherwise, it comes from the schematic
netlists at commit f653405, where the channel simulates every cell as schematic with its estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run
     - What it shows
     - Result
   * - ``clock_state`` at tt, ss_cold and ff_hot
     - the clock generator alone, supply ramped over 5 us with BIASOK high, until 404.5 us
     - SETTLE was low at 404.5 us at all three corners (schematic), so the count of 96 periods ran
       out within 404 us. The exact count was not read from this run.
   * - ``op_*`` at tt, ss_cold and ff_hot
     - each block's operating point alone, for the channel benches' operating point
     - converged at every corner (schematic); CSA output, gain output, filter output and VCM within
       0.4 mV of mid-supply
   * - ``power_up`` at tt and ss_cold
     - the power_up row's bench: the channel from zero state, 10 us supply ramp, +200 fF held
     - stopped with "timestep too small" at 8.2 us (tt, during the ramp) and at 160 us (ss_cold, in
       settle mode) with the 10 ns step cap; no figure
   * - ``old_start`` at ss_cold
     - the channel started from its operating point with +-200 fF already present, without settle
       mode
     - S of 3.007 mV/fF, 7% under the window (section Old start). The +200 fF run stopped with
       "timestep too small" at 595.45 us, so signoff gives no figure. On the extracted CSA (commit
       71ba064) S is 3.005 mV/fF at 575 us and the +200 fF run stopped at 579.45 us
   * - ``power_up_slow`` at ss_cold
     - power-up with a 1 ms supply ramp and +200 fF held
     - power_up_ms 1.1346 from the start of the ramp, SETTLE falls at 1084.5 us, carrier centre
       -17.9 mV (section Power-up records)
   * - ``power_up_late_clock`` at tt
     - power-up with CLK starting 0.3 ms after the supply
     - power_up_ms 0.4985 from the supply, SETTLE falls at 500.6 us, carrier centre -23.5 mV
       (section Power-up records)
   * - ``offset100`` at ss_cold
     - the offset row's bench over 100 mismatch samples, against the +-25 mV of the offset row
     - mean +- 3 sigma from -2.89 to +2.81 mV, samples from -2.63 to +2.13 mV, extracted CSA
       (section Offset over 100 samples)
   * - ``blanking`` at tt, ss_cold and ff_hot
     - the transfer bench with the blanking stretched from 300 to 600 ns
     - S rises with the blanking by 0.085% (tt), 0.104% (ss_cold) and 0.084% (ff_hot), against
       the 0.02% of the design review's R3 (section Blanking sweep). On the extracted CSA (commit
       71ba064) the spread is 0.084%, 0.155% and 0.079%
   * - ``crossings`` at ss_cold_bcs and ff_hot_wcs
     - the transfer bench with the passives of one extreme and the transistors of the other, and
       ``transfer_fine_step``, the same bench with a 5 ns step cap
     - with the merged extraction of the CSA and the fifth trim, S is 3.95111 mV/fF at ss_cold_bcs
       and 3.24420 mV/fF at ff_hot_wcs, both inside the window, and the fine-step copy agrees
       (section Crossings). CI judges the same bench at both corners (signoff/hacro_crossings.toml)
   * - ``blocks`` at ss_cold, ff_hot at 3.0 V, ss_cold_bcs and ff_hot_wcs
     - each block's shortest bench at the crossings of the specification's ranges
     - every bench ran at every crossing (section Block benches at the crossings)

Old start
---------

``records/old_start.sp`` starts the channel from its operating point with dC already at +200 fF,
and again at -200 fF, with SETTLE low throughout. This is the start that settle mode replaces. Each
run lasts 0.8 ms. The figures below are OUT - VCM averaged over the four carrier periods before each
time, read from the runs' own records (``make records``, ss_cold, schematic). The run took 62
CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Time, us
     - +200 fF, mV
     - -200 fF, mV
     - S, mV/fF
   * - 300
     - 612.01
     - -629.78
     - 3.1045
   * - 400
     - 602.96
     - -614.36
     - 3.0433
   * - 500
     - 597.29
     - -605.00
     - 3.0057
   * - 595
     - 598.44
     - -604.41
     - 3.0071
   * - 800
     - no figure
     - -606.82
     -

With settle mode the transfer bench gives 3.2495 to 3.2509 mV/fF at ss_cold near the drawn
blanking (section Blanking sweep), which puts OUT - VCM at about +-650 mV for +-200 fF. Without settle mode OUT peaks at 612 and -630 mV near 300 us and then falls back, and S is
still 7% low and out of the window 0.6 ms after the start. The +200 fF run stopped with "timestep
too small" at 595.45 us (trouble with node refp), 453 ns after a carrier edge, where the blanking
ends at ss_cold. That is the stop of doc/notes/channel-step-cap.md, so signoff voided the run and
printed no figure, and the figures above come from the record written before the stop. The deck
saves only OUT, VCM and dC, so the stage that loses the gain was not found (doc/notes/channel-old-start.md).

On the extracted CSA, ``make record/old_start/ss_cold`` ran again at commit 71ba064 (merged
extraction, sorted capacitors, sixth gain trim). The -200 fF run ran through to 0.8 ms. The +200 fF
run stopped again with "timestep too small" (trouble with node refp) at 579.45 us, so signoff gave
no figure, and its column below is read from the record written before the stop. The wall time was
about 34 minutes for both runs, one after the other.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Time, us
     - +200 fF, mV
     - -200 fF, mV
     - S, mV/fF
   * - 300
     - 608.02
     - -633.03
     - 3.1026
   * - 400
     - 598.01
     - -617.62
     - 3.0391
   * - 500
     - 593.06
     - -608.30
     - 3.0034
   * - 575
     - 594.39
     - -607.56
     - 3.0049
   * - 800
     - no figure
     - -610.30
     -

The extraction repeats the schematic's result within 0.1%: without settle mode S is about 3.005
mV/fF after 0.5 ms at ss_cold, 7% under the window, as design review R1 expected.

Power-up records
----------------

Both runs start from zero state with +200 fF held and judge OUT as the power_up row does. Time is
counted from the start of the supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - SETTLE falls, us
     - power_up_ms
     - OUT - VCM at the end, mV
     - carrier centre, mV
   * - ``power_up_slow`` (ss_cold, 1 ms ramp, 2.2 ms)
     - 1084.5
     - 1.1346
     - 649.54
     - -17.90
   * - ``power_up_late_clock`` (tt, CLK at 0.3 ms, 1.5 ms)
     - 500.6
     - 0.4985
     - 713.89
     - -23.46

With the 1 ms ramp, SETTLE falls 207 us after the count starts near 878 us, as the settle_timer
bench predicts (doc/notes/clockgen-settle-timer.md), and OUT is within 2% of full scale of its final
value 0.135 ms after the supply is up, 50 us after settle mode ends. The final OUT of 649.54 mV is
3.2477 mV/fF, within 0.1% of what the transfer bench gives at ss_cold, and the carrier leaves settle
mode 17.9 mV off centre, as in the power_up row (review_t1_settle_release in signoff/pending). The
run took 73 CPU-minutes.

With CLK 0.3 ms late, SETTLE stays high until the clock runs and falls 200.6 us (50 periods) after
the first CLK edge, and OUT settles 0.1985 ms after that edge. The final OUT of 713.89 mV is 3.5695
mV/fF. The carrier centre is -3.6 mV at 0.5 ms, as settle mode ends, and drifts on to -19.8 mV at
0.8 ms and -23.5 mV at 1.5 ms, still moving by about 0.4 mV per 0.1 ms at the end. The run took 55
CPU-minutes.

Offset over 100 samples
-----------------------

``make offset100`` runs the offset row's bench at ss_cold over 100 mismatch samples with signoff's
fixed seeds (``signoff sim signoff/hacro.toml offset --corner ss_cold --samples 100``). It ran at
commit e302904, with the CSA on its merged extraction and every other block as schematic, R2F at
32.98 um (the sixth trim, 34.63 um, changes the gain by 0.06%), four samples at a time. The merged
devices draw the mismatch of their whole area, but share one draw of w and l over their fingers,
which makes the offset of the short devices slightly pessimistic
(doc/notes/csa-merged-extraction.md).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - ss_cold, 100 samples
   * - mean
     - -0.039 mV
   * - sigma
     - 0.95 mV
   * - mean - 3 sigma, mean + 3 sigma
     - -2.89 mV, +2.81 mV
   * - lowest and highest sample
     - -2.63 mV, +2.13 mV
   * - CSA carrier centre against VCMQ
     - -4.52 to -1.14 mV (sigma 0.69 mV)

Every sample is inside the offset row's +-25 mV by a factor of nine. The earlier run at commit
34224e3, on the CSA's schematic with its estimated wire loads, gave a mean of -0.017 mV, a sigma of
0.87 mV and -2.63 to +2.59 mV for mean +- 3 sigma.

Blanking sweep
--------------

``make blanking`` runs ``records/blanking.sp``, the transfer bench on a copy of the channel in
build/records/blanking. The make target writes that copy from the netlists of the product with the
blanking capacitors XCn and XCp of hacro_clockgen resized, so the product itself keeps its 36.5 um
capacitors. The deck asks for 300, 400, 500 and 600 ns (``blanking_ns``) and scales the capacitors'
area from the blanking that the clockgen block bench gives at each corner. The blanking obtained is
measured in the same runs from PLATE1 crossing mid-supply to DN rising (after PLATE1 rises) and to
DP rising (after PLATE1 falls) near 17 and 19 us.

The obtained range covers the four DN and DP edges of both runs. Each line is one point of
``make blanking`` (schematic), which took 26 CPU-minutes for the twelve points.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 16 34

   * - Corner
     - Asked, ns
     - Obtained, ns
     - S, mV/fF
     - Note
   * - tt
     - 300
     - 303.2 to 303.4
     - 3.57275
     -
   * - tt
     - 400
     - 400.0 to 400.2
     - 3.57140
     -
   * - tt
     - 500
     - 496.7 to 496.8
     - 3.57276
     -
   * - tt
     - 600
     - 593.3 to 593.5
     - 3.57445
     - spread 0.085%
   * - ss_cold
     - 300
     - 347.3 to 347.5
     - no figure
     - the -200 fF run stopped with "timestep too small" at 15.348 us, as the blanking ended
   * - ss_cold
     - 400
     - 458.6 to 458.8
     - 3.24954
     -
   * - ss_cold
     - 500
     - 569.8 to 570.0
     - 3.25091
     -
   * - ss_cold
     - 600
     - 680.9 to 681.2
     - 3.25293
     - spread 0.104%
   * - ff_hot
     - 300
     - 256.9 to 257.1
     - 3.96325
     -
   * - ff_hot
     - 400
     - 338.5 to 338.7
     - 3.96411
     -
   * - ff_hot
     - 500
     - 420.0 to 420.2
     - 3.96512
     -
   * - ff_hot
     - 600
     - 501.5 to 501.6
     - 3.96657
     - spread 0.084%

S is not flat within 0.02% at any corner. Between the shortest and the longest blanking it rises by
0.085% at tt, 0.104% at ss_cold and 0.084% at ff_hot, about 0.03 to 0.04% per 100 ns, except that at
tt S at 303 ns lies above S at 400 ns. The cause is not found (doc/notes/demod-blanking-sweep.md).

The capacitors' area was scaled from the clockgen block bench's blanking (394.2, 452.0 and 333.6
ns), but in the channel the drawn capacitors give about 394, 516 and 284 ns (tt, ss_cold, ff_hot,
read from a straight line through the points above). The sweep therefore covers 347 to 681 ns at
ss_cold and 257 to 502 ns at ff_hot rather than 300 to 600 ns.

Note that every S here is about 0.2% above the sensitivity row's figures in the README (3.5641,
3.2429 and 3.9553 mV/fF), which predate the settled-filter estimate of commit f653405, and that at
ff_hot every point lies above the window's 3.96 mV/fF. The transfer bench itself
(``signoff sim signoff/hacro.toml transfer --corner ff_hot``, schematic, f653405) gives 3.96407
mV/fF at ff_hot, so the sensitivity row is missed there at this commit, and 3.96338 mV/fF at ff_hot
at 3.0 V, so sensitivity_fast_low_supply is missed as well (doc/notes/sensitivity-estimate-shift.md).

On the extracted CSA
~~~~~~~~~~~~~~~~~~~

``make blanking JOBS=3`` ran again on commit 71ba064, with the CSA's merged extraction (capacitors
sorted), the sixth gain trim and the settled-filter estimate that agrees with OUT's fitted final
value within 0.006% (README). The twelve points ran through, in about 10 minutes of wall time with
three runs at a time. The obtained blanking is that of the table above to 0.1 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Corner
     - Obtained, ns
     - -200 fF, mV
     - +200 fF, mV
     - S, mV/fF
     - Against the nominal point
   * - tt
     - 303.2
     - -713.436
     - 713.023
     - 3.56615
     - +0.043%
   * - tt
     - 400.0
     - -712.582
     - 713.256
     - 3.56460
     - nominal
   * - tt
     - 496.7
     - -712.823
     - 713.541
     - 3.56591
     - +0.037%
   * - tt
     - 593.3
     - -713.126
     - 713.913
     - 3.56760
     - +0.084%
   * - ss_cold
     - 347.3
     - -651.202
     - 648.998
     - 3.25050
     - +0.155%
   * - ss_cold
     - 458.6
     - -648.827
     - 649.358
     - 3.24546
     - nominal
   * - ss_cold
     - 569.8
     - -649.045
     - 649.684
     - 3.24682
     - +0.042%
   * - ss_cold
     - 680.9
     - -649.392
     - 650.090
     - 3.24870
     - +0.100%
   * - ff_hot
     - 257.0
     - -790.547
     - 790.521
     - 3.95267
     - -0.019%
   * - ff_hot
     - 338.5
     - -790.613
     - 790.757
     - 3.95343
     - nominal
   * - ff_hot
     - 420.0
     - -790.788
     - 790.962
     - 3.95437
     - +0.024%
   * - ff_hot
     - 501.5
     - -791.038
     - 791.288
     - 3.95581
     - +0.060%

The nominal points give the CI run's S within 0.00007 mV/fF, because the copy's blanking
capacitors are scaled and not the product's own. The spread over the sweep is 0.084% (tt), 0.155%
(ss_cold) and 0.079% (ff_hot), so design review R3's 0.02% is still missed, now with an estimate
whose own error is under 0.006%. Above the nominal blanking, S rises by 0.03 to 0.04% per 100 ns at
every corner, with both plateaus growing, which is the direction of the demodulator switches'
charge (doc/notes/model-demod-injection.md): the charge is the same each period while the windows
shorten. Below it, at 303 ns (tt) and 347 ns (ss_cold), the -200 fF plateau grows by 0.85 and 2.4 mV
while the +200 fF plateau hardly moves, which points at a settling residue of the negative swing
only. Neither effect was separated further.

Crossings
---------

The sensitivity window leaves about 0.1% beyond what the cap_cmim corners take, so the crossings of
passives and transistors set the trim of R2F (doc/notes/gain-trim.md). The two crossings of supply
and temperature are rows of signoff/hacro.toml (sensitivity_fast_low_supply and
sensitivity_slow_hot). The corners ss_cold_bcs (ss, 3.0 V, -40 C, bcs passives) and ff_hot_wcs
(ff, 3.6 V, 85 C, wcs passives) are defined in signoff/include/crossing_corners.toml, which both
signoff/hacro_crossings.toml and records/hacro_records.toml include. The transfer bench at these
two corners is the row sensitivity_crossings of signoff/hacro_crossings.toml, so CI judges it
against the specification's 3.24 to 3.96 mV/fF. ``make crossings`` runs that row's bench with
``signoff sim`` and then ``transfer_fine_step``, the same bench with a 5 ns step cap.

After the sixth trim (R2F 34.63 um, doc/notes/gain-trim.md) and with the plate references on 1 nF
(doc/notes/channel-crossing-stop.md), the row sensitivity_crossings of the clean-clone CI run of
commit 60b8aac gave 3.95354 mV/fF at ss_cold_bcs (0.16% under the top of the window) and 3.24621
mV/fF at ff_hot_wcs (0.19% over its floor), extracted CSA and every other block as schematic. The
fine-step copy, `signoff sim records/hacro_records.toml transfer_fine_step --corner
ss_cold_bcs,ff_hot_wcs` on commit 1c2ddd9 (the same circuit), gave 3.95355 and 3.24620 mV/fF.

Before the sixth trim, ``make crossings JOBS=2`` ran on commit 952d6e0 with the crossings
configuration merged (the circuit of the fifth trim, R2F at 44 by 32.98 um), with the CSA on its
merged extraction (doc/notes/csa-merged-extraction.md) and every other block as schematic. The
transfer bench ran through at both crossings with its 10 ns step cap, and both lie inside the
window, ss_cold_bcs 0.22% under its top and ff_hot_wcs 0.13% over its floor. The settled-filter
estimate of this run takes the carrier period from DP and DN and integrates its period means
exactly (doc/notes/channel-filter-estimate.md). On the same circuit, the older estimate of
commit ed9acd8 gave 3.95391 and 3.24593 mV/fF.

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Corner
     - Bench
     - S, mV/fF
     - Note
   * - ss_cold_bcs
     - transfer
     - 3.95111
     - 0.22% below the top of the window, carrier centre -4.3 mV
   * - ss_cold_bcs
     - transfer_fine_step
     - 3.95111
     - the same with a 5 ns step cap
   * - ff_hot_wcs
     - transfer
     - 3.24420
     - 0.13% above the bottom of the window, carrier centre -5.7 mV
   * - ff_hot_wcs
     - transfer_fine_step
     - 3.24419
     - the same with a 5 ns step cap

Before the fifth trim, ``make crossings JOBS=1`` ran at commit 11bdc89 (the circuit of commit
0ddf7aa), with the CSA's merged extraction and every other block as schematic, and R2F at 44 by
15.96 um. The run took 4.6
CPU-minutes for the four simulations. The transfer bench ran through at both crossings with its
10 ns step cap (doc/notes/channel-crossing-stop.md). The crossing ff_hot_wcs misses the floor of
the window by 0.47%.

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Corner
     - Bench
     - S, mV/fF
     - Note
   * - ss_cold_bcs
     - transfer
     - 3.92824
     - 0.80% below the top of the window, carrier centre -4.3 mV
   * - ss_cold_bcs
     - transfer_fine_step
     - 3.92824
     - carrier centre -4.3 mV, plateaus within 0.01 mV of the transfer bench
   * - ff_hot_wcs
     - transfer
     - 3.22492
     - 0.47% below the bottom of the window (missed), carrier centre -5.6 mV
   * - ff_hot_wcs
     - transfer_fine_step
     - 3.22492
     - carrier centre -5.6 mV, plateaus within 0.01 mV of the transfer bench

The same revision gives these figures at the specification's own corners, from ``signoff sim
signoff/hacro.toml transfer --corner CORNER``, with ``--at`` giving the corner's own supply and
temperature at ss_cold and ff_hot. The runs took 1.1 to 1.2 CPU-minutes each. At tt the crossing
rows of signoff/hacro.toml added runs at 3.0 V (3.54103 mV/fF) and at 85 C (3.54077 mV/fF). Note
that S at ss_cold misses the floor of the sensitivity row by 0.49% on this revision.
U·G/Cf takes U = 0.6 V, G = 2.9625 from the gain_ratio block bench (the same to 0.00001 at every
corner that it ran), and Cf from the gain_room block bench (section Block benches at the crossings).
At tt, where the block benches did not run, Cf is scripts/budget.py's, which agrees with gain_room
within 0.01 fF at the other four corners.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - S, mV/fF
     - Cf, fF
     - U·G/Cf, mV/fF
     - S below U·G/Cf
   * - tt
     - 3.54140
     - 499.77
     - 3.5566
     - 0.43%
   * - ss_cold
     - 3.22418
     - 549.33
     - 3.2358
     - 0.36%
   * - ff_hot
     - 3.92802
     - 450.18
     - 3.9484
     - 0.52%
   * - ss_cold_bcs
     - 3.92824
     - 449.98
     - 3.9502
     - 0.56%
   * - ff_hot_wcs
     - 3.22492
     - 549.58
     - 3.2343
     - 0.29%

S lies 0.29 to 0.56% below U·G/Cf, and this loss follows the passives more than the transistors.
With the same passives, the slow transistors lose 0.04% (bcs) and 0.07% (wcs) more than the fast
ones. With the same transistors, bcs passives lose about 0.2% more than wcs. So at the two
crossings the transistors pull S slightly toward the middle of the window, and the passives set
the margin. Because the loss is larger where S is high, the simulated S spans a ratio of 1.2184
(ss_cold to ss_cold_bcs), less than the 1.2213 of U·G/Cf, and the window's 1.2222 leaves 0.32%
for the trim. The spread of the loss (0.27%) is larger than the 0.065% that scripts/budget.py
allows for it. Its passive-dependent part has not been separated. The blanking length, which
follows an RC delay in the clock generator, and the filter's f0 through the settled-filter
estimate are the likely candidates.

The R2F trim of that revision was set with the CSA's schematic (README, 3.5640 mV/fF at tt). With
the merged extraction S at tt is 0.63% lower, and both ss_cold and ff_hot_wcs fall under the floor.
Because every corner moves by nearly the same ratio with R2F, a trim that brings tt back to
3.564 mV/fF would put ss_cold_bcs near 3.953 and ff_hot_wcs near 3.245 mV/fF, inside the window by
0.17% at both ends. These two figures were scaled from the runs above. The fifth trim then did
this, and the simulated figures are in the first table of this section.

The run at commit 608004e, with the CSA's extraction of that commit and every other block as
schematic, R2F at 44 by 32.6 um (doc/notes/gain-trim.md, Fourth trim), on a machine shared with a CI run,
gave the figures below. The fine-step copy was not recorded in that run.

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Corner
     - Bench
     - S, mV/fF
     - Note
   * - ss_cold_bcs
     - transfer
     - 3.95333
     - 0.17% below the top of the window, carrier centre -4.3 mV
   * - ff_hot_wcs
     - transfer
     - 3.24545
     - 0.17% above the bottom of the window, carrier centre -5.7 mV
   * - ss_cold_bcs, ff_hot_wcs
     - transfer_fine_step
     - not recorded
     - the same bench with a 5 ns step cap

The run before, at commit f653405 (schematic), had R2F at 44 by 21.38 um and the settled-filter
estimate of that commit. The transfer bench ran through at ss_cold_bcs there, and S lay above the
window, as it did at ff_hot (doc/notes/sensitivity-estimate-shift.md).

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Corner
     - Bench
     - S, mV/fF
     - Note
   * - ss_cold_bcs
     - transfer
     - 3.96418
     - 0.11% above the top of the window, carrier centre -3.2 mV
   * - ss_cold_bcs
     - transfer_fine_step
     - 3.96415
     - agrees with the transfer bench within 0.001%
   * - ff_hot_wcs
     - transfer
     - 3.25030
     - 0.32% above the bottom of the window, carrier centre -4.6 mV
   * - ff_hot_wcs
     - transfer_fine_step
     - 3.25033
     - agrees with the transfer bench within 0.001%

The earlier run below had M12 on IB and R2F at 1.99 um, with the estimate before f653405.

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Corner
     - Bench
     - S, mV/fF
     - Note
   * - ss_cold_bcs
     - transfer
     - no figure
     - the -200 fF run stopped at 23.3 us, 0.3 us after a carrier edge (trouble with node refp)
   * - ss_cold_bcs
     - transfer_fine_step
     - 3.95793
     - 0.052% below the top of the window, carrier centre -3.1 mV
   * - ff_hot_wcs
     - transfer
     - 3.24162
     - 0.050% above the bottom of the window, carrier centre -4.6 mV
   * - ff_hot_wcs
     - transfer_fine_step
     - 3.24164
     - agrees with the transfer bench within 0.001%

Merged and per-finger extraction of the CSA
-------------------------------------------

The channel simulates the drawn CSA from the merged netlist of ``make pex``, whose 38 MOS carry
``M=`` in place of the 423 fingers of signoff's own extraction (doc/notes/csa-merged-extraction.md).
Both netlists were simulated once at tt, on the same layout, at commit f826454 with R2F at 44 by
15.96 um. The merged one is the default of records/csa_extractions.toml, and ``-D extracted=``
takes the key away so that signoff extracts the CSA itself. For the transfer bench the per-finger run used a scratch
copy of signoff/hacro.toml without the ``extracted`` key, with every other block as schematic.

.. code-block:: none

   signoff sim records/csa_extractions.toml csa_loop csa_branches --corner tt -j 1
   signoff sim records/csa_extractions.toml csa_loop csa_branches --corner tt -j 1 -D extracted=
   signoff sim signoff/hacro.toml transfer --corner tt
   signoff sim SCRATCH_COPY transfer --corner tt --at vdd=3.3 --at temp=27 -j 1

The branch currents are the sums over every finger between the two nets named, from ngspice's
``show n : ids`` after the operating point of the CSA in the loop of csa_loop
(records/csa_branches.sp, scripts/csa_branches.py).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt)
     - Merged
     - Per finger
     - Difference
   * - csa_loop phase margin, deg
     - 96.5006
     - 96.5004
     - +0.0002
   * - csa_loop DC loop gain, dB
     - 113.23
     - 113.23
     - 0
   * - csa_loop feedback factor
     - 0.093535
     - 0.093533
     - +0.002%
   * - csa_loop unity gain, MHz
     - 5.516
     - 5.516
     - 0
   * - OUT at the operating point, V
     - 1.6499
     - 1.6501
     - -0.2 mV
   * - supply current of the CSA, uA
     - 905.34
     - 905.34
     - 0
   * - tail (VDD to TAIL), uA
     - 514.08
     - 514.08
     - 0
   * - input pair, MASS side and VCMQ side, uA
     - 257.06, 257.02
     - 257.06, 257.02
     - 0
   * - fold sinks, F1 and F2 to VSS, uA
     - 300.18, 300.14
     - 300.18, 300.14
     - 0
   * - cascodes, F1 to D1 and F2 to O1, uA
     - 43.124, 43.126
     - 43.124, 43.126
     - 0
   * - output stage, pull-up and pull-down, uA
     - 253.98, 253.98
     - 253.98, 253.98
     - 0
   * - transfer S, mV/fF
     - 3.54177
     - 3.54177
     - under 0.0003%
   * - transfer carrier_centre_mv
     - -5.0799
     - -5.0811
     - +1.2 uV
   * - capacitance, fF
     - 3755.58
     - 3755.58
     - under 0.1 fF on every net

The two agree within the 0.05% in S and 1 degree of phase margin that the merged netlist must
keep, so the channel rows may rely on it. The runs took 6.5 s (merged) and 27.6 s (per finger) of
CPU for csa_loop and csa_branches together, and 3.2 CPU-minutes for the per-finger transfer run.
The merged netlist of the revision before, from Magic's own merge, gave 94.7 degrees, 111.3 dB and
0.09332 on csa_loop, against 96.5, 113.2 and 0.09353 per finger.

Block benches at the crossings
------------------------------

Each block's short benches (records/blocks.toml) ran once at the crossings that the specification's
ranges allow: slow and cold (ss_cold, 3.0 V, -40 C, wcs passives), fast and hot at low supply
(ff_hot, bcs passives, 85 C, at 3.0 V), and the two crossings of passives and transistors
(ss_cold_bcs and ff_hot_wcs). The commands were ``make blocks CORNER=ss_cold``, ``make blocks
CORNER=ff_hot AT=vdd=3.0``, ``make blocks CORNER=ss_cold_bcs`` and ``make blocks
CORNER=ff_hot_wcs``, at commit 11bdc89, before the fifth trim (R2F at 15.96 um, so gain_ratio gives
the gain of that R2F). csa_open simulates the CSA's merged
extraction, csa_pseudo_r the CSA's schematic (it reads the devices by name), and every other
block is schematic. One corner took 12 to 15 CPU-minutes, most of it in settle_timer. At ss_cold, csa_pseudo_r ran again
by itself with ``--schematic`` after the first run had read device names that the extraction does
not have, which is why ``make blocks`` now passes that option for this bench.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Bench, figure
     - ss_cold
     - ff_hot, 3.0 V
     - ss_cold_bcs
     - ff_hot_wcs
   * - csa_open: CSA supply, mA
     - 0.893
     - 0.895
     - 0.893
     - 0.897
   * - csa_open: CSA open-loop gain, dB
     - 121.0
     - 119.8
     - 121.1
     - 121.9
   * - csa_open: CSA gain-bandwidth, MHz
     - 75.9
     - 69.2
     - 92.4
     - 57.5
   * - csa_open: CSA input noise at 250 kHz, nV/rtHz
     - 2.81
     - 3.93
     - 2.81
     - 3.90
   * - csa_pseudo_r: pseudo-resistor, normal, GOhm
     - 180.8
     - 28.5
     - 180.9
     - 30.9
   * - csa_pseudo_r: pseudo-resistor in settle mode, MOhm
     - 17.3
     - 11.2
     - 17.3
     - 11.4
   * - csa_pseudo_r: re-centring in settle mode, us
     - 11.2
     - 8.4
     - 10.6
     - 9.4
   * - csa_pseudo_r: input pair margin, mV
     - 1104
     - 796
     - 1060
     - 1130
   * - csa_pseudo_r: G follows X
     - 0.983
     - 0.992
     - 0.983
     - 0.996
   * - gain_room: Cf, fF
     - 549.33
     - 450.18
     - 449.98
     - 549.58
   * - gain_room: gain stage room above full scale, mV
     - 547
     - 520
     - 528
     - 912
   * - gain_room: gain stage room below full scale, mV
     - 523
     - 656
     - 531
     - 978
   * - gain_ratio: gain stage G = 1 + R2/R1
     - 2.96250
     - 2.96251
     - 2.96251
     - 2.96250
   * - amps_tran: gain stage residue at 400 ns, ppm
     - -3.2
     - -145.5
     - -43.8
     - 6.3
   * - amps_tran: inverter residue at 400 ns, ppm
     - 92.4
     - 106.9
     - 28.5
     - 204.2
   * - amps_tran: gain stage and inverter residue at 400 ns, ppm
     - -218.0
     - 114.7
     - 30.9
     - -634.4
   * - amps_tran: VCM error, mV
     - -0.061
     - -0.143
     - -0.062
     - -0.173
   * - amps_ac: filter f0, Hz
     - 2507
     - 3652
     - 3736
     - 2452
   * - amps_ac: filter Q
     - 0.710
     - 0.710
     - 0.709
     - 0.711
   * - amps_noise: demodulator noise 1 to 100 Hz, uV
     - 3.06
     - 3.85
     - 3.10
     - 3.75
   * - amps_noise: filter noise 1 to 100 Hz, uV
     - 1.68
     - 2.16
     - 1.63
     - 2.21
   * - clockgen: blanking, ns
     - 452.0
     - 334.9
     - 305.6
     - 493.9
   * - clockgen: DN width, ns
     - 1547
     - 1664
     - 1693
     - 1505
   * - clockgen: phase skew, ns
     - 0.28
     - 0.09
     - 0.28
     - 0.08
   * - settle_timer: settle length, 1 us ramp, periods
     - 50.3
     - 51.2
     - 49.2
     - 53.4
   * - settle_timer: settle length, 1 ms ramp, periods
     - 52.0
     - 53.1
     - 49.5
     - 62.8
   * - settle_timer: supply-good trip, V
     - 2.635
     - 2.752
     - 2.831
     - 2.489
   * - settle_timer: settle length, CLK 0.3 ms late, periods
     - 49.3
     - 51.2
     - 49.2
     - 52.3

Every bench ran through at every crossing. csa_pseudo_r first found no operating point at
ss_cold_bcs, because the Newton iteration of every op stalled short of the configuration's reltol
of 1e-4 (doc/notes/csa-pseudo-r-bench-crossing.md). The deck now runs at reltol 1e-3, and its
ss_cold_bcs column comes from ``signoff sim records/blocks.toml csa_pseudo_r --corner ss_cold_bcs
--schematic`` with the mended deck. Every op of that run converged by gmin stepping. Run again at
ss_cold, the mended deck gives 180.9 GOhm in normal mode (0.06% above the 180.8 in the table) and
169.8 GOhm at full scale (0.07% above 169.7), and every other figure of that bench within 0.01%.
At ff_hot at 3.0 V and at ff_hot_wcs it gives the rounded figures of the table.

We did not compare every figure with the targets in the blocks' notes. Three figures stand out:

- The blanking is 305.6 ns at ss_cold_bcs, where the clock generator's RC delay takes the bcs
  passives, and 493.9 ns at ff_hot_wcs. amps_tran judges the residues at 400 ns, so at
  ss_cold_bcs the stages settle for less time than that bench assumes. The transfer bench at the
  same corner contains the shorter blanking.
- The supply-good detector trips at 2.831 V at ss_cold_bcs, 0.17 V under the 3.0 V supply. It
  still trips, and the settle length is 49.2 to 49.5 periods.
- With the 1 ms ramp at ff_hot_wcs the detector trips at 2.489 V, 69% of the 3.6 V supply, and the
  settle length grows to 62.8 periods (251 us), the longest of all corners. It still fits the
  1 ms power-up row.
