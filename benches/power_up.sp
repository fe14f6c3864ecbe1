* power_up: the channel from zero state and a 10 us supply ramp with dC = +200 fF held, until OUT settles

.include rig.inc
.param tclk=0
vdd vdd 0 pwl(0 0 10u {vdd})
vdcf dcf 0 200

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 600u 0 10n uic
.control
save v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
run
linearize v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
.endc
.end
