* step: settling of OUT - VCM to 2% of its final value after a 0 to 100 fF step

.include rig.inc
.param tclk=1u
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}
vdcf dcf 0 pwl(0 0 20u 0 21u 100)
.include settled.inc

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 550u 0 10n
.control
echo "vdd_v = $&vdd_v"
save v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
run
let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
.endc
.end
