# Noise block run failed under the planted gain fault

The model bench's noise run (benches/model/noise.sp) is the circuit of the noise bench and starts
from the same operating-point guess. With tests/faults/gain_r2_equals_r1.patch applied, the run at
tt fell through gmin stepping, source stepping and the transient operating point and stopped with
the outputs 4.87 V off centre, so the model bench gave no figure.

The fault hardly moves the operating point, since no DC current flows in R2. From the guess, Newton
needs 837 iterations at tt on the intact channel, close to the noise bench's limit of 1000
(doc/notes/noise-operating-point.md), and the small change pushed it over. With the limit at 5000 the
faulted run converged by Newton alone, and its density at the gain stage output fell to two thirds
(105 against 157 nV/rtHz at 250 kHz), as the gain of 2 against 3 should give. An attempt to drop the
guess, or only its gain stage nodes, took 70 to 360 s of CPU per run and still failed at tt or ff_hot.
