* supply: mean VDD current of the running channel over whole carrier periods, dC = 0

.include rig.inc
.param tclk=1u
vdd vdd 0 {vdd}
vdcf dcf 0 0
.include settled.inc

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 25u 0 10n
.control
save i(vdd) v(xdut.csao) v(xdut.vcmq)
run
meas tran supply_a avg i(vdd) from=9u to=25u
meas tran csao_mean avg v(xdut.csao) from=9u to=25u
meas tran vcmq_mean avg v(xdut.vcmq) from=9u to=25u
let supply_ma = -1e3*supply_a
let carrier_centre_mv = 1e3*(csao_mean - vcmq_mean)
print supply_ma
print carrier_centre_mv
.endc
.end
