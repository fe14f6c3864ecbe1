# Noise row missed: bias noise at the carrier

## What failed

With a true operating point the noise bench gives its first figures, and all three miss the
specification's 1.5 aF. The chopped part (charge amplifier and gain stage at the carrier) is four
times its budget of about 0.5 aF, while the unchopped part is close to its budget of about 1.0 aF.
All figures are estimates from .noise on the schematic (noise bench).

| Corner | Chopped, aF | Unchopped, aF | input_noise_af | Blanked duty |
|---|---|---|---|---|
| tt | 2.82 | 1.11 | 3.03 | 0.803 |
| ss_cold | 2.64 | 1.07 | 2.85 | 0.774 |
| ff_hot | 2.97 | 1.11 | 3.17 | 0.833 |

## Cause, as far as known

At tt the gain stage output carries 931 nV/rtHz at 250 kHz and the charge amplifier output
308 nV/rtHz, where the budget expects about 40 nV/rtHz at the amplifier (4 nV/rtHz times a noise
gain of 9.4). The largest terms at the carrier are all in the bias network.

| Device (tt) | Share of the density at the gain stage |
|---|---|
| xbias.xmp2 | 23.8 % |
| xbias.xmn1 | 14.2 % |
| xcsa.xmnp | 13.1 % |
| xbias.xr1 | 11.0 % |
| xcsa.xmpb | 10.4 % |
| xbias.xmp1 | 10.1 % |
| xbias.xmn2 | 5.7 % |
| xcsa.xmnb | 4.5 % |

The pseudo-resistor gate (xcsa.g) carries 2.8 uV/rtHz at 250 kHz. Its bias chain is fed from BP
(MSRC) and from IB (MNR2), so a likely path is the bias noise on G, coupled into MASS and X through
the gate capacitance of MRA and MRB. The output sink M12, whose gate is IB, is the other candidate.
The path has not been confirmed by a run yet.

## Fix

Not made yet. The next step is to confirm the path by filtering G (a capacitor from G to X keeps
the pseudo-resistor's bias and shorts the gate noise to its own source) and by filtering IB into
the charge amplifier, each on a copy of hacro_csa, and to rerun the noise bench at the three
corners.

In the unchopped part the demodulator's input pair is still the largest term (0.61 aF each at tt, as the note on the
demodulator's in-band noise expects), followed by the mirror M9 and M10 (0.26 aF each) and the
filter's RB and RA (0.22 and 0.20 aF).
