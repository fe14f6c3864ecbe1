# Channel transients need a 10 ns step cap

Every channel bench caps the step at 10 ns. Without the cap, or with a looser truncation error,
ngspice stops with "timestep too small" a few hundred nanoseconds after a carrier edge, at the end
of a blanking window. At that moment the RC node of a blanking delay in hacro_clockgen (rcp or rcn)
crosses the threshold of its long-channel inverter (MPtp and MNtp, or MPtn and MNtn), and the rest of
the chain (dlbp, dlyp and DP, or the DN side) flips within a fraction of a nanosecond. A run stopped
there once the step at that crossing had grown to somewhere between 9 and 45 ns.

## Why a run cannot recover

With `set ngdebug` in the control block, each of the three stopped runs that we looked at printed
"non-convergence, node refp is nan" while the step was being cut. refp is simply the first node of
the solution vector, so the name says nothing about where the fault is. What it does show is that
the whole solution has become NaN.

As we read ngspice's source, two things combine:

1. The kit's PSP and JUNCAP Verilog-A code has no `$limit`, so the Newton iteration runs with no
   voltage limiting. A long step that lands on the flip of the delay chain starts Newton far from
   the new state, and the iteration can fail to converge in the 100 or so iterations that ngspice
   allows (each stopped run spent 1300 to 2100 iterations on its last point).
2. After a failed iteration ngspice divides the step by 8 but does not go back to the last accepted
   solution. Built-in SPICE devices then start again from a predicted operating point, but OSDI
   devices are evaluated at the previous iterate, which is now the failed one. The iterate goes to
   NaN and stays there through every cut, until the step falls below ngspice's minimum of 1e-11
   times the maximum step.

So one Newton failure is fatal with these models, and a run only gets through if no step is ever
long enough for Newton to fail. The 10 ns cap, together with ngspice's default trtol of 7, keeps
the steps at the delay crossings short enough. We found no single node or block that causes the
failure.

## Bisection

Each line is one run of the supply deck (the whole channel at dC = 0) at tt on the schematic, with
no step cap (125 ns, the print step), up to 25 us. The first stop without a cap came at 9.34 us.

| Change from the bench | Result |
|---|---|
| none, every node saved, to 9.5 us | stopped at 7.33 us |
| 50 ns cap | stopped at 11.36 us |
| sensor as three plain capacitors (no E or B sources), plate references from ideal sources | stopped at 5.34 us |
| 2 fF on each of the 29 internal nodes of hacro_clockgen | stopped at 9.34 us, as without them |
| demodulator and filter removed (demo and OUT on 1 MOhm) | ran 25 us |
| demodulator removed, demo held at 1.65 V | ran 25 us |
| filter removed (demo on its 40 fF wire load and 1 MOhm) | stopped at 1.37 us, at the first DN blanking end |
| filter removed, demo on 20 kOhm to 1.65 V | stopped at 9.0 us, at a CLK edge |
| filter removed, demodulator's VCM input from an ideal source | stopped at 9.0 us, at a CLK edge |
| filter, CSA and gain stage removed, csao and gaino held at 1.65 V | stopped at 23.4 us |
| filter and the demodulator's four switch devices removed | stopped at 5.33 us |
| filter and the DN switch pair removed | stopped at 21.3 us |
| filter, demodulator switches and the DP and DN inverters removed | stopped at 17.3 us |

Taking out the demodulator was the only change that let the deck run without a cap. But the
demodulator's amplifier alone, with no connection to DP or DN, still stopped the run. So no one
block holds the fault, which fits a Newton failure of the whole system during the flip better than one
bad node. Two runs stopped at a CLK edge instead, where the input stages of the clock generator and
the driver switch.

The other suspects are ruled out as a cause:

- Junction geometry can't give a negative sidewall. PSP takes the STI sidewall as PD/NF minus the
  finger width (SWJUNCAP = 3 in the kit) and clips it at zero. Devices with PD below their width,
  such as XMB0, XM1, XM2, XM5 and XM6 of the amplifiers, got no sidewall at all. That was a question
  of junction estimates, not of the stall, and those perimeters have since been mended
  (doc/notes/junction-perimeters.md).
- The sensor model's behavioural sources and the reference B-sources were replaced in the third run,
  and the run still stopped.
- The clock generator's internal nodes had 2 fF each in the fourth run, and the run stopped at the
  same time as before.

The bench clock driver was not replaced in these runs.

## Looser tolerances

On the supply deck (25 us at tt, schematic, 10 ns cap) the bench's settings take 5594 accepted and
1313 rejected points, about 895 and 210 per carrier period. The +200 fF run of the transfer deck
(24 us) takes 6071 and 1662. That run is the harder one, because the demodulator switches a large
carrier. Every run below kept the 10 ns cap. CPU times were taken on the loaded 8-core machine
(load average 5 to 14), so only the point and iteration counts compare well.

| Setting | Supply deck, 25 us | Supply current | Transfer, +200 fF run |
|---|---|---|---|
| reltol 1e-4, trtol 7 (the bench) | 5594 + 1313 points, 22279 iterations, 56.5 s | 1.907299 mA | 6071 + 1662 points, 25833 iterations, 93.6 s |
| trtol 20 | 4670 + 959 points, 41.8 s | 1.907311 mA | stopped at 15.39 us |
| trtol 50 | 3684 + 529 points, 34.1 s | 1.907320 mA | stopped at 19.39 us |
| reltol 1e-3 | 3463 + 448 points, 12963 iterations, 43.1 s | 1.907372 mA | 3440 + 546 points, 14526 iterations, 30.0 s |

A larger trtol lets the step at the delay crossing grow toward the cap, and the run stops even
under the cap. A reltol of 1e-3 takes about 40% fewer points, and its figures stay close, but it is
not safe either. Through `signoff sim` at tt (schematic) it gave these results:

| Figure | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| sensitivity at tt | 3.57133 mV/fF | 3.5709 mV/fF |
| sensitivity at tt, 85 C | 3.5707 mV/fF | 3.56436 mV/fF |
| sensitivity at tt, VDD 3.0 V | 3.57094 mV/fF | no figure, stopped at 23.40 us |
| offset samples 1, 2, 3, 5, 7 and 10 | -0.5597, 1.0320, 0.2656, 1.9362, 0.4524, 0.0499 mV | -0.5378, 1.0528, 0.2712, 1.9488, 0.4592, 0.0743 mV |
| offset samples 4, 6, 8 and 9 | 0.7183, 1.3138, 1.7402, 1.3350 mV | stopped at 1.00, 9.40, 15.39 and 19.39 us |

At 85 C the sensitivity moved by 0.18%, and four offset samples stopped, one of them at the first
CLK edge. Both tolerances therefore stay at the values of signoff/hacro.toml. `.option newtrunc`
changed nothing in this ngspice (the same 5594 and 1313 points on the supply deck, and the same stop
at 9.34 us without a cap).

## Keeping the step short only at the crossings

The delay chain's internal nodes carry a few femtofarads, so the charge tolerance (chgtol, 1e-14 C)
sets their truncation error, and the error estimate barely limits the step while they switch. We
tried a bench-only sentinel that copies delp and deln with unity-gain E sources onto 1 nF each, so
that their truncation error follows reltol instead. It did not lift the cap. Without a cap the
supply deck stopped at 9.0 us, at a CLK edge, and with trtol 50 under the 10 ns cap the +200 fF
transfer run stopped at 7.39 us, 389 ns after an edge.

With the sentinel and a 20 ns cap, both decks ran through (supply 1.907303 mA), but the sentinel
added rejected points. The supply deck took 5029 accepted and 1578 rejected points with 24384
iterations, and the +200 fF transfer run 5680 and 1959 with 27776, more iterations than with the
10 ns cap alone. A longer cap only saves points in the flat stretches, where Newton needs few
iterations, so it gains little even where it runs.

## What is left

The cost sits in the carrier edges and the blanking ends, and in the PSP evaluation of every MOS at
every point. Neither tolerances nor the step cap can cut it without a stop somewhere, so a cheaper
run needs a change to the circuit. The candidates are fewer sequential stages between CLK and the
plates, DP and DN, and a blanking delay whose inverter crossing is short. Either change needs new
operating-point files and every row run again.

