* power_up_late_clock: the channel from zero state, a 10 us supply ramp, and CLK that starts 0.3 ms later

.include ../benches/rig.inc
.csparam vdd_v = {vdd}
.param tclk=300u
vdd vdd 0 pwl(0 0 10u {vdd})
vdcf dcf 0 200

.tran 0.125u 1.5m 0 10n uic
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
