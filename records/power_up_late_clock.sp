* power_up_late_clock: the channel from zero state, a 10 us supply ramp, and CLK that starts 0.3 ms later

.include ../benches/rig.inc
.param tclk=300u
vdd vdd 0 pwl(0 0 10u {vdd})
vdcf dcf 0 200

.tran 0.125u 1.5m 0 10n uic
.control
save v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
run
linearize v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(out) v(vcm) v(dcf) v(xdut.csao) v(xdut.vcmq) v(xdut.settle)
.endc
.end
