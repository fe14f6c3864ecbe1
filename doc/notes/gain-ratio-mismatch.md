# Gain stage: R2/R1 mismatch over its budget

## What failed

The Gain budget gives the ratio R2/R1 of the gain stage 0.03% at 3 sigma, since the sensitivity
window leaves only about 0.07% at ss_cold and ff_hot. With units of 4 by 76.77 um the ratio
mismatched by 0.103% at one sigma, ten times too much. The figure comes from the block bench
gain_ratio, which reads R2/R1 from the drops across R2 and R1 in the stage's own loop:

    signoff sim records/blocks.toml gain_ratio --corner tt --samples 300

## Cause

The rppd mismatch falls with the square root of the area, and the 307 um2 units were sized for
noise and the trim alone. The units dominate, so the short segments made no difference.

## Fix

Every R1 and R2 segment is 11 times wider and 11 times longer, so each keeps its resistance and the
area grows 121 times. The units are now 44 by 844.47 um (4990 Ohm at tt), R2G and R1G 44 by 49.5 um
(294 Ohm). The mismatch falls a little faster than 1/11 because the width term of the model
shrinks with the width as well.

The wide units carry about 3.4 pF each to VSS, 11 pF in all, and that capacitance sits inside the
gain stage's loop. On its own it took the stage's phase margin from 83 to 28 degrees at tt (25 at
ss_cold). A 4 pF cap_cmim (C2) across R2 brings it back, because the feedback divider is then set by
capacitors above a few MHz. We tried 1, 2 and 4 pF at tt and got 51, 68 and 84 degrees.

R2F was trimmed again at the new width (16.76 um), which also takes up the shift that the CSA's
bias filters had caused (see the note Sensitivity over the window at ff_hot after the CSA's bias
filters). The resistors and C2 take about 0.12 mm2, against about 0.001 mm2 before.

## Results

Schematic, R2/R1 from 300 fixed-seed samples of gain_ratio at tt, the rest from the benches named.

| Figure | Before | After |
|---|---|---|
| R2/R1, mean of 300 samples | 1.97095 | 1.96340 |
| R2/R1 mismatch, 1 sigma | 0.103 % | 0.0090 % |
| R2/R1 mismatch, 3 sigma | 0.309 % | 0.027 % |
| gain stage phase margin, tt / ss_cold / ff_hot (amp_loops), deg | 82.9 / 83.2 / 82.7 | 83.6 / 87.0 / 79.6 |
| VCM buffer phase margin, tt / ss_cold / ff_hot (amp_loops), deg | 72.3 / 76.4 / 69.0 | 60.4 / 65.4 / 55.5 |
| least margin of amp_loops, deg | 57.2 (filter, ff_hot) | 55.5 (VCM buffer, ff_hot) |
| room at top / bottom, ss_cold (gain_room), mV | 548 / 528 | 547 / 523 |
| S at tt / ss_cold / ff_hot (transfer), mV/fF | 3.5731 / 3.2506 / 3.9659 | 3.5640 / 3.2422 / 3.9559 |
| gain_tau_ns, tt (amps_tran) | 13.8 | 17.6 |
| gain_residue_400ns_ppm, tt (amps_tran) | -110 | -83 |
| chain_inverter_residue_400ns_ppm, tt (amps_tran) | 10 | -101 |
| vcm_carrier_dev_mv, tt (amps_tran) | 20.1 | 22.9 |

The "before" S figures are from the revision with the CSA's bias filters and the old R2F. On S the
ratio's 3 sigma is now about 0.018%, inside the room at both corners. The residues moved by about
0.01%, but S at ss_cold and ff_hot still stands in the same ratio to S at tt as before (0.9097 and
1.1100), so the corners did not drift apart.

The VCM buffer loses about 12 degrees because R1's capacitance hangs on its output through R1. It
still meets the amplifier row with 10 degrees to spare. The noise, offset and channel benches were
not run again after this change, and neither were the operating-point files (make
channel-nodesets), whose gain-stage nodes all sit within millivolts of VCM as before.
