# Channel started at full scale without settle mode

## What failed

The old_start record (records/old_start.sp, ss_cold, schematic) starts the channel from its
operating point with dC already at +200 fF or -200 fF and SETTLE low, which is the start that
settle mode was added to avoid. OUT - VCM peaked at 612 and -630 mV near 300 us and then fell back
to 598 and -604 mV by 595 us, so S was 3.007 mV/fF, 7% under the transfer bench's 3.25 mV/fF and
under the window's 3.24. At -200 fF OUT was still moving at 0.8 ms (-606.8 mV), by about 1 mV per
100 us.

The +200 fF run stopped with "timestep too small" at 595.45 us (trouble with node refp). The stop
falls 453 ns after a carrier edge, at the end of the blanking at ss_cold, which is the stop of the
note Channel transients need a 10 ns step cap. Its cause is still not known.

## Cause

Not found. The deck saves only OUT, VCM and dC, so the run cannot tell whether the CSA carrier
sits off VCMQ and clips in the gain stage, as in the note CSA carrier off centre, or some other
stage limits. A rerun that saves the CSA and gain outputs costs about an hour at ss_cold.

## Fix

None in the product, which always starts through settle mode. The power_up row and the
power_up_slow record (doc/records.rst) start that way and reach 3.2477 mV/fF at +200 fF at
ss_cold. The record shows that a channel left at full scale without settle mode (for example after
an overload) keeps a 7% gain loss for longer than 0.6 ms, which bears on the overload item of
signoff/pending.
