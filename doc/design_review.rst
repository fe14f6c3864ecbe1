Design review
=============

The plan was reviewed before any sizing by reading and hand calculation, and a second reading of
the plan and the specification added three cases (A1 to A3). Each finding below gives the failing
case, how serious it is, what the design does about it, and the bench or run that covers it. The
last column says whether that bench has been run on the current schematic, and the figures are in
the README's table and in doc/records.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - A channel started from its operating point with dC = +200 fF gets the whole 2U·dC on the
       first edge. The CSA output then sits off centre, the gain stage clips at ss_cold and S drops
       to about 2.9 mV/fF until the pseudo-resistor recentres it, which takes seconds when cold.
     - serious
     - Settle mode: the pseudo-resistor drops to about 13 MOhm for about 51 carrier periods after
       BIASOK and supply-good, and VCMQ is tied to its divider meanwhile. Benches model the sensor
       in charge form and reach dC with the carrier running.
     - power_up row; ``make records`` runs the old start at +-200 fF at ss_cold
     - power_up: every corner in CI. Old start at ss_cold (schematic): S about 3.007 mV/fF from the
       partial records, and the +200 fF run stopped with "timestep too small" at 595 us
       (doc/records.rst)
   * - R2
     - The cap_cmim corners scale the area term only, so Cf moves by x0.9006 and x1.0994 and the
       sensitivity window leaves well under 0.1% for every other corner loss.
     - serious
     - S at typical is trimmed to 3.564 mV/fF by the gain stage's fine segment, on the schematic
       now and again on the extracted CSA. Other losses are held to small ss_cold to ff_hot
       differences, and the gain stage's R2/R1 to 0.03% at 3 sigma.
     - sensitivity row; ``scripts/budget.py`` prints the room at each corner;
       benches/blocks/gain_ratio.sp with 300 mismatch samples
     - budget and trim on the schematic: yes (doc/notes/gain-trim.md). Sensitivity: every corner in
       CI. R2/R1: 0.027% at 3 sigma (doc/notes/gain-ratio-mismatch.md). Extraction: later
   * - R3
     - Blanking of 5 tau per lag leaves a settling residue that differs between corners by about
       0.25%.
     - serious
     - Every lag has tau <= 40 ns at typical and the blanking is about 400 ns.
     - blanking sweep of 300 to 600 ns at each corner (``make blanking``)
     - yes, at every corner (schematic, before the last trim). S spreads by 0.085%, 0.104% and
       0.084% at tt, ss_cold and ff_hot against 0.02%; not met, listed in signoff/pending
   * - R4
     - While both switches are open the filter input floats, so R1 acts as R1/d. At ss_cold the
       blanking stretches, f0 drops and the chopped noise rises by 1/sqrt(d).
     - moderate
     - R1 is designed for d = 0.8. The noise estimate takes the blanked window from the clock
       generator at each corner.
     - settling row; benches/blocks/clockgen.sp prints the windows; the unit test of the window
       weighting (1.136 on a white density at d = 0.775)
     - yes
   * - R5
     - The drivers invert, so a demodulator rule tied to CLK gets the sign wrong.
     - minor
     - The rule is stated against PLATE1: DN passes while PLATE1 is high. DP and DN come from PH1
       inside hacro_clockgen.
     - function_tt; the clockgen bench checks that DN lies inside PLATE1 high; the planted fault
       dp_dn_swapped, which the sensitivity row catches
     - yes
   * - R6
     - The inverter's 1/f noise is not chopped. A 40 um2 pair alone gives 2.5 aF.
     - serious
     - Inverter and filter amplifiers have input devices of at least 1500 um2 each.
     - noise row, whose bench lists the flicker terms of the inverter and filter from 1 to 100 Hz;
       benches/blocks/amps_noise.sp ranks the demodulator's and filter's devices; amplifier_phase_margin
       row
     - amps_noise, amplifier_phase_margin and the noise row: yes, every corner in CI
   * - R7
     - The offset row takes mean + 3s over 10 samples. A design exactly on 25 mV fails in about 44%
       of seed sets.
     - moderate
     - Budget \|mean\| + 1.37 x 3 sigma <= 25 mV.
     - offset row, 10 samples at each corner; 100 samples at ss_cold outside CI
     - 10 samples: yes. 100 samples: later
   * - R8
     - The CPU estimate left out faults and the plateau precision that the sensitivity window needs.
     - moderate
     - Filter state comes from the operating point, benches save only the nodes they measure, and
       the CPU time of every bench is recorded.
     - CPU table in the README
     - yes
   * - R9
     - A beta multiplier stuck at zero current gives a flat trace whose final value equals its start,
       so a start-up time of 0 would pass.
     - serious
     - The start-up figure is printed only if the current reaches half its design value.
     - unit tests of the start-up measurement (a flat zero gives no figure, a step at 8 us reads
       8 us); the planted fault startup_tied_off
     - tests: yes. Fault: caught at every corner
   * - A1
     - Settle mode started from BIASOK alone can end while a 1 ms supply ramp is still rising, so
       the plates' mid-point moves after the CSA was centred and the gain stage clips. A timer that
       does not count CLK periods leaves the output off centre when CLK starts late.
     - serious
     - SETTLE is held until BIASOK and a supply-good detector near 2.7 V are both high, and then
       counts about 51 CLK periods with the charge-packet timer.
     - benches/blocks/settle_timer.sp; ``make records`` runs power_up with a 1 ms ramp and with CLK
       0.3 ms late
     - settle_timer bench at every corner: 50 to 51 periods with a 1 us ramp, 52 to 60 with a 1 ms
       ramp, 49 to 51 with CLK 0.3 ms late (schematic). Channel records (schematic): power_up_ms
       1.135 from the start of a 1 ms ramp at ss_cold, 0.499 from the supply with CLK 0.3 ms late
       at tt (doc/records.rst)
   * - A2
     - The power_up row times OUT against its own final value, so a channel that comes up dead near
       VCM passes.
     - serious
     - No power_up figure is printed unless the final OUT - VCM lies within the sensitivity window
       at +200 fF, widened by 2% of full scale.
     - power_up row; unit test of a dead channel
     - unit test and power_up at every corner in CI: yes
   * - A3
     - No single input pair covers the unity-gain filter amplifier's input range of 0.75 to 2.25 V
       at ss_cold and 3.0 V.
     - serious
     - The filter amplifier has complementary input pairs of 1500 um2 each. The hand-over is
       described in doc/notes/lpf-input-stage.md.
     - function and sensitivity rows at ss_cold; amplifier_phase_margin row
     - yes

Review of the first channel
---------------------------

Runs on the channel as first landed (schematic netlists) found the cases below. Their repairs are in
the design now, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - C1
     - The channel bench preset its filter to the expected answer and judged OUT after 70 us, so OUT
       stayed near the preset whatever the front end did.
     - serious
     - No bench presets the filter. The channel bench runs twice from the operating point at
       dC = 0, once to +100 fF and once to -100 fF, and judges OUT on the 0 fF plateau and on each
       0.53 ms plateau, longer than the filter's settling at every corner. It prints the
       settled-filter estimate that transfer, offset and step use beside OUT. The estimate now takes
       the mean of demo - x from its integral on the simulator's own points, and agrees with OUT
       within 0.005% at ff_hot. At tt and ss_cold it has not run again, and OUT still rings by
       about 0.3 mV at the plateau's end at tt (doc/notes/channel-filter-estimate.md,
       signoff/pending estimate_agreement).
     - channel bench, ``estimate_error_pct``
     - every corner in CI
   * - C2
     - At ss_cold the CSA carrier sat 123 mV above VCMQ and the gain stage clipped, S = 2.831 mV/fF.
     - serious
     - The held operating-point values came from an ideal 10 uA bias; the channel's operating point
       is now solved in settle mode on its own bias (doc/notes/channel-operating-point.md). The
       pseudo-resistor's rectification is cancelled by CXO and CXG, and the gain stage sources
       190 uA (doc/notes/csa-carrier-centre.md, doc/notes/gain-output-room.md).
     - every channel bench prints ``carrier_centre_mv``; records/blocks.toml gain_room prints the
       room at each end
     - yes
   * - C3
     - CI took 231 to 237 CPU-minutes, too long for a 2-core machine.
     - serious
     - The settle counter (166 MOS) became a charge-packet timer of 10 MOS, which halves the cost
       per time point, and no channel record is longer than 0.6 ms (the channel bench is two runs).
       The honest records and the 10 ns step cap still put the clean-clone CI at 335 CPU-minutes on
       a loaded 8-core machine (README, CPU time).
     - README CPU table
     - yes; not met, listed in signoff/pending
   * - C4
     - The transfer bench at ss and ff with 3.0 V and 85 C gave about 0.03 mV/fF.
     - serious
     - Does not recur with the changed clock generator, CSA, VCM and gain stage. The runs showed
       instead that the CSA's bias filters had raised S by 0.2% at every corner, past the window at
       ff_hot. M12's gate is back on the unfiltered IB and R2F is trimmed again
       (doc/notes/csa-bias-filter-gain.md).
     - rows sensitivity_fast_low_supply and sensitivity_slow_hot; ``make crossings`` for the
       crossed passives
     - rows: once each on the schematic. Crossings: doc/records.rst
   * - C5
     - Clean-clone CI failed when the step runs passed signoff's 30-minute limit with the cores
       shared.
     - serious
     - The channel, step and power_up benches carry their own time-outs (``minutes``).
     - CI on a clean clone
     - yes
   * - C6
     - The noise and power_up rows had no figure.
     - serious
     - The noise bench reaches a true normal-mode operating point from a guess tried on the bench
       itself (doc/notes/noise-operating-point.md). power_up runs in CI at every corner.
     - noise and power_up rows
     - yes
   * - C7
     - The leaf schematics were written by Python scripts.
     - moderate
     - The scripts are gone and the schematics are the source.
     - none
     - yes
   * - C8
     - Even-finger devices carried a drain perimeter of the shared strips only.
     - minor
     - Every device carries the junction areas and perimeters of the kit's own formula
       (doc/notes/junction-perimeters.md).
     - netlist read against the kit's formula; transfer at tt before and after
     - yes
Review of the settle timer
--------------------------

The ripple counter of the settle timer was replaced by a charge-packet timer of 10 MOS (see
doc/notes/clockgen-settle-timer.md), which changes the plan. A reviewer who saw only the
specification and the changed plan worked cases through it by hand. Numbers are theirs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - T1
     - SETTLE falls when a packet lands, about 0.4 us after a plate edge, while the settle-mode
       carrier droops within each half period (tau = R·Cf of 5 to 10 us). The carrier keeps its
       0.48 V peak to peak from the level at release, so at +-200 fF it ends 14 to 25 mV off
       centre, and at ss_cold the gain stage could clip by up to 46 mV.
     - moderate
     - The count detector reaches the SETTLE driver through an RC (Rrel, Crel 2.9 pF), so SETTLE
       falls about 0.6 us later, near the point of the half period where the drooping carrier is
       centred (doc/notes/clockgen-settle-release.md).
     - power_up, ``carrier_centre_mv``
     - power_up at every corner (schematic): the centre at the end of the record went from -31,
       -17 and -50 mV to -5.0, -0.2 and +0.6 mV at tt, ss_cold and ff_hot
   * - T2
     - A clock that stops during settle mode keeps the partial count while the CSA relaxes. After a
       restart only the rest of the count remains, and at +200 fF and ss_cold a stop after packet
       40 leaves 71 mV of off-centre carrier.
     - moderate
     - Listed with the overload re-arm (signoff/pending, overload_rearm): a clock-loss detector on
       the reset would restart the count.
     - none yet
     - no
   * - T3
     - The supply-good detector is not described in the plan. If its threshold lay at or above
       3.0 V, SETTLE would never fall at ss_cold and S would drop below 3.24 mV/fF.
     - moderate
     - The detector is in hacro_clockgen and trips at 2.673 V (tt), 2.635 V (ss_cold) and 2.752 V
       (ff_hot) on a 1 ms ramp (settle_timer bench, schematic).
     - settle_timer bench
     - yes
   * - T4
     - With a 1 ms ramp timed from its start, power-up could not finish within 1 ms.
     - moderate
     - The power_up row uses a 10 us ramp from zero state. The 1 ms ramp is a recorded case
       (``make records``, power_up_slow), timed from the ramp's start and judged against its own
       end.
     - power_up row; power_up_slow record
     - row: yes. Record: not run
   * - T5
     - The timer alone does not bring the channel to 20 CPU-minutes per simulated millisecond.
     - minor
     - Measured after the change: the cost per time point fell from about 9.1 to 4.9 ms (supply
       bench, tt). The README's CPU table gives the channel's cost from the CI run.
     - README CPU table
     - yes
   * - T6
     - The timer has two stable states at DC, so a bench started from the operating point could
       begin in settle mode.
     - minor
     - The channel benches hold the clock generator at its state after the count with .ic while the
       operating point is solved (scripts/nodesets.py).
     - every channel bench
     - yes

Review of the channel on the drawn CSA
--------------------------------------

A review of the channel before it moved onto the drawn CSA ran a clean clone's CI and read its
records again. Its ten findings are below. The runs that cover them are the clean-clone CI run of
the README and the records in doc/records.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - E1
     - The README gave 335 CPU-minutes for CI, taken while other records shared the cores. A clean
       clone on an idle 8-core machine took 28.6 minutes and 155 CPU-minutes.
     - minor
     - The README's CPU table comes from one timed clean-clone run on an idle machine, with the
       core count, bench by bench.
     - README, CPU time
     - yes
   * - E2
     - Every channel row ran on the CSA's schematic with estimated wire loads, while the
       specification holds the rows on the extracted amplifier. Magic's own merge of parallel
       fingers put each net's whole junction area on one device and gave 1.8 degrees less phase
       margin than signoff's per-finger extraction.
     - serious
     - The channel simulates the merged extraction of ``make pex``. scripts/merge_fingers.py joins
       the fingers and keeps each net's junctions and every capacitor. The CSA's wire estimates
       left netlist/hacro_wires.sp.
     - every row of signoff/hacro.toml; doc/records.rst, Merged and per-finger extraction of the
       CSA
     - yes: S within 0.0003% and phase margin within 0.001 degree of signoff's own extraction at
       tt
   * - E3
     - The settled-filter estimate was compared with OUT at the end of a 0.53 ms plateau, where the
       filter had not quite settled, so estimate_error_pct read 0.12%.
     - moderate
     - estimate_error_pct compares the estimate with OUT's final value from a fit of the filter's
       step response to the plateau's tail (scripts/measure.py, fit_step_response).
     - channel bench, ``estimate_error_pct``; unit tests of the fit
     - every corner in CI
   * - E4
     - The step bench repeated the channel bench's first 0.55 ms.
     - minor
     - The channel bench gives settling_ms as the later of its two steps, each with a 1 us ramp,
       and the step bench is gone.
     - settling row
     - every corner in CI
   * - E5
     - The project kept DRC and LVS judges of its own beside signoff's.
     - minor
     - ``make drc``, ``make lvs`` and their script and tests were removed.
     - signoff's drc and lvs checks of hacro_csa
     - yes
   * - E6
     - S had about 0.1% of room at ss_cold and ff_hot, and the extraction moved it by 0.6%.
     - serious
     - R2F is trimmed on the merged extraction for equal room at ss_cold and ff_hot
       (doc/notes/gain-trim.md, fifth and sixth trims). scripts/budget.py prints each corner's
       room from a run.
     - sensitivity rows
     - every corner in CI
   * - E7
     - The transfer bench at ss_cold_bcs stopped with "timestep too small", so the cold crossing of
       passives and transistors had no figure.
     - moderate
     - On the merged extraction it runs through, and the 5 ns copy agrees. Both crossings are the
       row sensitivity_crossings of signoff/hacro_crossings.toml (doc/notes/channel-crossing-stop.md).
     - signoff/hacro_crossings.toml
     - every crossing in CI
   * - E8
     - ``make`` and ``make test`` failed on a fresh clone for want of numpy and pytest.
     - moderate
     - The Makefile builds build/venv from requirements.txt.
     - .ci/run calls ``make test`` alone
     - yes
   * - E9
     - The estimate and the period means took the carrier period as a fixed 4 us.
     - moderate
     - They take it from the record's own DP and DN edges and fail where too few whole periods are
       recorded.
     - unit tests at a 5 us period
     - yes
   * - E10
     - The README read as a log of changes.
     - minor
     - The README describes the design and gives one results table from one clean-clone run.
     - README
     - yes
