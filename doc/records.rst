Records
=======

Runs that are too long for CI, or that feed generated files, are kept here with their results. They
are started with ``make records``, ``make crossings`` and ``make nodesets``.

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
     - not run yet
   * - ``power_up_slow`` at ss_cold
     - power-up with a 1 ms supply ramp and +200 fF held
     - not run yet
   * - ``power_up_late_clock`` at tt
     - power-up with CLK starting 0.3 ms after the supply
     - not run yet
   * - ``crossings`` at ss_cold_bcs and ff_hot_wcs
     - the transfer bench with the passives of one extreme and the transistors of the other, and
       ``transfer_fine_step``, the same bench with a 5 ns step cap
     - S stays in the window at both, 0.05% from its edges (table below). At ss_cold_bcs the
       transfer bench stops with "timestep too small", so ``make crossings`` fails

Crossings
---------

The sensitivity window leaves about 0.1% beyond what the cap_cmim corners take, so the crossings of
passives and transistors set the trim of R2F (doc/notes/gain-trim.md). The two crossings of supply
and temperature are rows of signoff/hacro.toml (sensitivity_fast_low_supply and
sensitivity_slow_hot). The corners ss_cold_bcs (ss, 3.0 V, -40 C, bcs passives) and ff_hot_wcs
(ff, 3.6 V, 85 C, wcs passives) are defined in records/hacro_records.toml. All figures come from
the schematic, with M12 on IB and R2F at 1.99 um.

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
