* power_up_slow: the channel from zero state and a 1 ms supply ramp with dC = +200 fF held

.include ../benches/rig.inc
.csparam vdd_v = {vdd}
.param tclk=0
vdd vdd 0 pwl(0 0 1m {vdd})
vdcf dcf 0 200

.tran 0.125u 2.2m 0 10n uic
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
