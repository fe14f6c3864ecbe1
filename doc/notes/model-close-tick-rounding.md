# Closing window missed by a rounding of the tick start

The first form of the demodulator's kick flagged a window's close when its close time lay inside
the tick, close > start and close <= start + Ts. With the swapped windows of
tests/cases/model/swapped.txt the DP close falls at 6 us - 4 us, which rounds a hair below 2 us,
while the tick start 80 Ts rounds a hair above it. The close was flagged one tick late, after the
plates had switched, so the kick started from the wrong level and the sensitivity came out 2.4% low
(test_swapped_windows_flip_the_sign).

The clock now flags a close in the last tick in which the window conducts: its weight in this tick
is above 1e-9 and its weight in the next tick is not. Both weights come from the same arithmetic,
so a rounding can only leave a sliver of weight, which the threshold ignores.
