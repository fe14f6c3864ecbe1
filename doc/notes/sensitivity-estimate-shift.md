# Sensitivity above the window at ff_hot

## What failed

The transfer bench at ff_hot gave 3.96407 mV/fF (schematic, at commit f653405), above the
sensitivity row's 3.96 mV/fF. The blanking sweep gave the same at every blanking from 257 to 502 ns
(3.96325 to 3.96657 mV/fF), and S at tt and ss_cold about 0.2% above the figures of the last CI run
as well (3.5714 against 3.5641 mV/fF at tt, near the drawn blanking).

## Cause

Commit f653405 changed only the settled-filter estimate, which now takes the mean of demo - x from
its integral on the simulator's own time points. The CI figures in the README (3.5641, 3.2429 and
3.9553 mV/fF) came from the estimate before that change, and so did the trim of R2F
(doc/notes/gain-trim.md). With the new estimate every corner reads about 0.2% higher, and ff_hot,
which had 0.12% of room, is pushed over the top of the window. The new
estimate reads the blanking windows on the simulator's own points, where the grid's mean read them
a grid step long or short (scripts/post.py), so the old trim rests on the less exact reading.

## Fix

R2F was trimmed again on the schematic, to 15.96 um (doc/notes/gain-trim.md, Fourth trim). The
transfer bench then gave 3.5640 mV/fF at tt, 3.2429 at ss_cold and 3.9560 at ff_hot.
