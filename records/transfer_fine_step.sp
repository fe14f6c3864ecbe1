* transfer_fine_step: the transfer bench with its maximum step halved

.include ../benches/rig.inc
.param tclk=1u dcf_target=200
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}
vdcf dcf 0 pwl(0 0 1u 0 5u {dcf_target})
.include ../benches/settled.inc

* With the 10 ns cap of the transfer bench, the -200 fF run stopped with 'timestep too small'
* at ss_cold_bcs, 0.3 us after a carrier edge. A 5 ns cap runs through.
.tran 0.125u 24u 0 5n
.control
echo "vdd_v = $&vdd_v"
save v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
set wr_singlescale
set wr_vecnames
run
let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
wrdata transfer_p200.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
alterparam dcf_target=-200
reset
run
let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
wrdata transfer_m200.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
.endc
.end
