# CSA levels drifted in a dC staircase

The first csa.sp stepped dC through 0, 100, 200, 300, -100, -200, -300 and 1000 fF in one run, two
periods on each level (tt, extracted CSA). The levels came out lopsided and kept the lopsidedness
after the staircase turned back: at +300 fF the two half-periods read -350.97 and +364.23 mV about
VCM, and the following -100 fF level sat 6.6 mV above centre, against 0.3 mV at the first +100 fF.

The pseudo-resistor conducts far more while OUT lies below MASS than above it. Inside a half period
the output moved back toward VCM by 1635 V/s at -355 mV but only 85 V/s at +362 mV. So a large
carrier is rectified and the charge on Cf creeps, and the creep stays for the pseudo-resistor's time
constant of milliseconds.

Each level now has its own run from the operating point at dC = 0 (alterparam and reset), reached in
half a period and read in the whole period after it. Each level is then read with the same short
history as in the transfer runs. The model's droop is linear and symmetric, so the bench fits one
time constant to the slope inside the windows against the level. That averages the two sides and
does not reproduce the creep.
