# CSA overload run stalled at 1500 fF

With the overload level at 1500 fF, csa.sp stopped with "timestep too small" on the sensor's
derivative node (xsensor.slope1) at 7.00058 us, the end of the dC ramp, at tt. The charge amplifier
had left its loop, and MASS then follows the plates, so the charge-form sensor's controlled sources
see a fast edge on a node that no capacitor to ground holds down.

The overload run now uses 1000 fF. At tt the output clips at the bottom there (-1.07 V about VCM
against -1.19 V linear) and reads +1.18 V at the top, within 1% of linear. These are the model's
csa_low_v and csa_high_v, so the top limit is a floor of the real one. They
hold for an overload reached from the centred state. A second overload after the first would start
from another charge on Cf.
