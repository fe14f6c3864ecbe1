* channel: OUT - VCM on dC plateaus of 0 and dcf_target fF, from the operating point at dC = 0

.include rig.inc
.param tclk=1u dcf_target=100
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* plateaus: 0 fF to 24 us, a 1 us ramp, dcf_target from 25 us to 560 us
vdcf dcf 0 pwl(0 0 24u 0 25u {dcf_target} 560u {dcf_target})
.include settled.inc

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 560u 0 10n
.control
echo "vdd_v = $&vdd_v"
save v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
run
let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
.endc
.end
