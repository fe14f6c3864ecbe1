# DP window ran past the model's half period

The model puts PLATE1's fall at exactly half a period and wants each window inside its own half.
In the clock block run at tt the driver's high half came out 0.47 ns short of 2 us, and DP closes
0.3 ns before PLATE1's next rise, 2.00015 us after PLATE1's fall. Measured from the fall, dp_close_s
was longer than half a period, and the first fit refused it.

DP's edges are now measured from the middle of the period, where the model puts the fall. Both
windows keep their measured widths (1.6048 us for DN and 1.6056 us for DP at tt), and DP closes at
1.99968 us.
