# Clock block run found no operating point

The first clock run of the model bench (benches/model/clock.sp at tt) stopped before its transient.
Gmin stepping, source stepping and the transient operating point all failed, because the clock
generator's latches and RC delays have no unique DC state, and ngspice then gave up on the run.

The deck now starts from zero state (`uic`), as benches/blocks/clockgen.sp already did, and only
records from 10 us on, after the first irregular periods. The clock generator reaches its steady
period within two carrier periods, so the record from 10 to 23 us holds three whole periods. The
run takes about 15 s of CPU at tt.
