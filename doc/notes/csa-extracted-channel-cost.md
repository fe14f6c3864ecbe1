# Channel on the extracted CSA too slow for CI

## What failed

With the CSA's layout key in signoff/hacro.toml the channel benches simulate the CSA as signoff
extracts it. The extraction gives every finger its own device, so the CSA has 423 MOS instead of
the schematic's 39, and the channel about 610 instead of 226. The kit's MOS models cost the same at
every time point whether a device switches or not, so the cost per point grows with that count.

In the clean-clone `.ci/run` of commit 2f61622 (empty HOME, this 8-core machine, shared with a
100-sample offset record and make crossings), each of the six channel runs had taken 35 to 38
CPU-minutes after 55 minutes of wall time and had not finished. The schematic channel took about 22
CPU-minutes for the same run. signoff stops a channel run at 60 minutes, so the run was stopped
before its end, and no figure of that CI run is kept.

The short benches did run on the extraction at commit 66f2c73, with R2F at 32.6 um (`signoff sim`,
one run each, the other blocks as schematic):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| transfer, S in mV/fF | 3.56399 | 3.24472 | 3.95312 |
| noise, aF rms | 1.2278 | 1.1704 | 1.2300 |
| csa_loop, deg | 96.50 | | |
| supply, mA | 1.9073 | | |
| offset, two samples, mV | -0.854, +1.820 | | |

The wiring that the extraction puts across Cf (2.0 fF from MASS to OUT, 1.7 fF to the middle of the
pseudo-resistor) took 0.62% off S at tt, which is why R2F was 11 um longer there.

## Fix

Not made. The channel configuration simulates the CSA's schematic with its estimated wire loads
again, and R2F is trimmed on the schematic. The drawn CSA is still judged on its extraction in
signoff/hacro_csa.toml. The channel can move to the extraction once the extracted netlist carries
each multi-finger device as one instance, or once the channel's cost per point has room for it.

Since then `make pex` writes the CSA's extraction with the parallel fingers merged, 38 MOS in
place of 423, and the channel configuration simulates that netlist. It agrees with signoff's own
per-finger extraction in S, phase margin and branch currents (doc/records.rst, section Merged and
per-finger extraction of the CSA). On a shared machine the transfer bench at tt took 3.2
CPU-minutes per finger and about 1.1 CPU-minutes merged. No channel run has been timed on the
merged netlist yet.
