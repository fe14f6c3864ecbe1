# Back-end noise does not fit white plus 1/f at two points

The model takes the demodulator and filter noise at OUT as S(f) = white (1 + corner / f). From the
noise block run at tt the density is 2.07 uV/rtHz at 1 Hz, 0.571 at 10 Hz and 0.191 at 100 Hz. It
falls faster than 1/f (the power ratio from 1 to 100 Hz is 117), so a line through the 1 Hz and
100 Hz points needs a negative white floor.

The fit now keeps two other things. One is the power over 1 to 100 Hz, which sets the noise figure.
It is integrated as f S(f) over log f, which is exact for a 1/f part. The other is the density at
100 Hz. At tt this gives a white floor of 2.45e-15 V^2/Hz and a corner of 1395 Hz. The model then
reproduces the band's rms, but it gives too much density near 100 Hz relative to 1 Hz.
