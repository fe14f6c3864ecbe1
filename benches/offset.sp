* offset: settled OUT minus the plates' mid-point at dC = 0, one mismatch sample

.include rig.inc
.param tclk=1u
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}
vdcf dcf 0 0
.include settled.inc

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 22u 0 10n
.control
echo "vdd_v = $&vdd_v"
save v(out) v(refp) v(refn) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
run
let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(refp) v(refn) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(out) v(refp) v(refn) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
.endc
.end
