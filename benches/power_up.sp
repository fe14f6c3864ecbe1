* power_up: the channel from zero state and a 10 us supply ramp with dC = +200 fF held, until OUT settles

.include rig.inc
.param tclk=0
.csparam vdd_v = {vdd}
vdd vdd 0 pwl(0 0 10u {vdd})
vdcf dcf 0 200

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 600u 0 10n uic
.control
echo "vdd_v = $&vdd_v"
save v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle) v(xdut.dp) v(xdut.dn)
run
linearize v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle) v(xdut.dp) v(xdut.dn)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle) v(xdut.dp) v(xdut.dn)
.endc
.end
