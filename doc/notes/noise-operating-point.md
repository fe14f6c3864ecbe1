# Noise bench operating point

The noise bench (benches/noise.sp) runs .ac and .noise on the chopped path (charge amplifier and
gain stage, held in one carrier phase) and on the unchopped path (demodulator in its DN state and
filter). Both need the normal-mode operating point, with SETTLE low and the pseudo-resistor at tens
of gigaohms. ngspice solves that operating point again for every analysis (op, ac, each noise run
and the clock transient), and it never starts from the previous solution. A second op took the same
2,930 iterations as the first.

## How the operating point is reached

Every analysis starts from a guess, benches/noise_nodeset_CORNER.inc, which holds this bench's own
operating point at that corner. The nodesets hold the nodes only during ngspice's first iterations.
They are then released, and Newton iterates until every node meets the tolerances with nothing
held. From this guess Newton converges directly at all three corners.

The guess is written by `scripts/nodesets.py build/runs CORNER benches/noise_nodeset_CORNER.inc
--blocks`, after one run of the bench at that corner (`signoff sim signoff/hacro.toml noise --corner
CORNER --out build/runs/CORNER/noise`, which fails while the old guess is stale). The script works
in build/noise_seed/CORNER and runs ngspice on the deck as signoff composed it:

1. The bench in settle mode without a guess and with the default gmin. Dynamic gmin stepping
   completes there, because the pseudo-resistor is about 13 MOhm. A copy of the charge amplifier
   is then solved in normal mode, with the rest of the bench unpowered and the copy's IB node and
   VCMQ held at the values just found. Each of these sources has a fine part in series, because
   alter keeps only six digits.
2. The guess is the settle-mode solution with the amplifier's nodes from the copy and SETTLE at 0.
   It is tried on the bench. If Newton converges without any stepping, the guess is written.
3. If the bench only converges through gmin stepping, the solution it reached is tried as the
   guess. If the bench does not converge, the copy is solved again on its own (alone in a deck
   with the corner's models) at gmin 1e-15, 1e-14, 1e-13 and 1e-12 in turn.

After the CSA's bias filters and the larger gain resistors, tt and ss_cold took the copy alone at
gmin 1e-15, and at ff_hot no candidate down to gmin 1e-12 reached the operating point. The copy
alone at gmin 1e-16, added to the list then, did. Newton then took 837 iterations at tt, 587 at ss_cold and
271 at ff_hot, so the iteration limit is raised to 1,000 (itl1).

The script must be run again after any change to the bench or to a cell, including the clock
generator, whose nodes are part of the guess. `make nodesets` calls it with build/records, and it
then takes the bench's last run from build/records/CORNER/noise or else from build/signoff.

## Why it is a true operating point

post.py reads run.log from the line `noise: analyses from here` onwards. It rejects the run if
any analysis fell back to a transient operating point, if gmin or source stepping failed, or if an
analysis hit the iteration limit or was aborted. A gmin stepping that completes also ends with a
Newton solve at the real gmin with nothing added, so it would be accepted, but post.py then prints
"gmin stepping" instead of "Newton from the guess". The deck also stops when the charge amplifier,
the gain stage or the filter output sits more than 0.3 V in total away from mid-supply.

ngspice's fallback is not a solution of the circuit. It runs a short transient from zero and keeps
its last state. In this bench that left the CSA output at 0 V and VCMQ at 0.35 V, because VCMQ's
filter takes tens of microseconds.

## What did not work

All runs below are at tt on the schematic, with the operating point alone.

| Attempt | Result |
|---|---|
| no guess, gmin 1e-15 or 1e-13 | Newton, gmin stepping and source stepping fail, fallback |
| guess from the block runs (records/op_*.sp, six digits, ideal bias current) | fallback |
| settle-mode solution of the bench, pseudo-resistor gate moved to its normal-mode bias | fallback |
| DC sweep of SETTLE from VDD to 0 from the settle-mode solution | stops at 1.47 V, where the SETTLE inverter switches |
| exact guess with the charge-form sensor model on MASS | fallback |
| exact guess with the sensor as three capacitors | converges in 81 iterations |
| pivtol 1e-20, pivrel 0.5, reltol 1e-3, 100 GOhm from MASS to mid-supply | no change |

The charge amplifier alone converges in normal mode, and the rest of the bench alone converges.
Together, gmin stepping fails. At each step it adds a conductance to every node, which breaks the
gigaohm loop from OUT to MASS, and the loop is not found again as the conductance falls.

Newton's reach from a guess is narrow and hard to predict. Guesses that differ by about a
microvolt on the amplifier's nodes went different ways, and even the bench's own solution, reached
through gmin stepping, once failed as a guess. Adding an unconnected test circuit (a lone rppd and
a switch) to the bench made a working guess fail. This is why the script tries every guess on the
bench before writing it.

The sensor is modelled at dC = 0 by its three capacitors (0.5 pF, 0.5 pF and 2 pF). The charge-form
model's dC terms are zero there, so the small-signal circuit is the same, but its controlled sources
on MASS stopped Newton even from the exact solution.

## Latch of the charge amplifier alone

Solved without a guess, the copy of the amplifier can land on another DC solution. At tt it once
settled with MASS and OUT within 1 mV of ground, and at ff_hot with OUT at 3.5 V and MASS at
1.58 V. The script rejects a copy whose MASS or OUT is more than 1 mV from VCMQ.

## Noise listing checks

ngspice's integrated listing gives a total per device, but for the kit's OSDI devices that line can
carry another vector's value (xlpf.xra's total read 87 V, equal to its input-referred thermal term).
post.py therefore adds up each device's own terms. Their root sum must match the in-band total
within 2%, and the carrier terms must match the density at the carrier.

Every term of the in-band run must be a positive number. The closed DN switch gives positive
thermal terms: 0.029 uV (xmsn2) and 0.017 uV (xmsp2) at tt, 0.033 uV together. That equals the
thermal noise of 660 Ohm over 1 to 100 Hz, and a lone transmission gate of the same sizes at
mid-supply measured 662 Ohm in .ac (an earlier version of this bench, tt). So no negative switch
noise was seen in this kit.

The rppd resistors make their full thermal noise. The filter's RA (1,238 squares at 260 Ohm) is
about 322 kOhm, which gives 0.727 uV over 99 Hz at 27 °C, and .noise gives 0.7225 uV at OUT. RB
gives 0.808 uV against 0.812 uV. post.py fails if any rppd of the demodulator or the filter makes no
noise.

## After the junction and settle-release changes

The guesses were written again at ss_cold (the copy alone at gmin 1e-13) and ff_hot (the copy in
the bench), and the noise bench then solved its operating point from them at both corners
(1.2371 and 1.3277 aF, schematic). At tt scripts/nodesets.py found no new guess that the bench
solves directly, so the old tt guess stays. From it ngspice reaches the operating point by its own
gmin stepping, which is a DC solution and not a transient one, and the bench gave 1.3098 aF
(schematic).

## On the CSA's merged extraction

The noise bench found no operating point at any corner in the first CI run on the CSA's flat
merged extraction, because its guesses named the nodes of the schematic's capacitors and
resistors (xcsa.xcc0.1 and the like), which the extraction does not have. Gmin stepping failed and so
did ngspice's transient operating point. `make nodesets` wrote the guesses again from the op_csa block run on
the extraction, and the bench then solved its operating point at every corner (`signoff sim
signoff/hacro.toml noise --corner tt,ss_cold,ff_hot`, 1.2269, 1.1695 and 1.2290 aF, extracted CSA).
