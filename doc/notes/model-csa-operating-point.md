# CSA block run found no operating point at ff_hot

The first model bench run at ff_hot failed in csa.sp. With the charge amplifier in normal mode and
the charge-form sensor, gmin stepping, source stepping and the transient operating point all
failed, and every level's transient stopped at its first point ("timestep too small", node plate1).
The same deck had found its operating point at tt. The noise bench met the same trouble with the
charge-form sensor in normal mode (benches/noise.sp says so beside its sensor).

The deck now finds its operating point in settle mode, as the channel starts. SETTLE of hacro_csa
and hacro_vcm comes from a bench source through 1 kOhm and falls at 0.5 us, half a microsecond
before the first plate edge. The release leaves the CSA centre 4.9 mV below VCM at tt, against 0.02 mV
from the normal-mode operating point. The transfer runs show the same -4.9 mV centre (window means of
csao at +200 fF, tt), because their operating point also has settle mode just run out. So the
centre of the model now matches the channel's.

After the release the output still moves by up to about 600 V/s inside the PLATE1-low half, at every
level. The droop fit gives each half period its own intercept, so this slope does not enter the
time constant (1.54 ms at tt).
