* blanking: the transfer bench on a copy of the channel whose blanking capacitors are resized for blanking_ns (make blanking)

.include ../build/records/blanking/rig.inc
.param tclk=1u dcf_target=200
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}
vdcf dcf 0 pwl(0 0 1u 0 5u {dcf_target})
.include ../benches/settled.inc

* blanking with the drawn 36.5 um capacitors (clockgen block bench, schematic)
.if (vdd == 3.0)
.param blanking_drawn_ns=452.0
.elseif (vdd == 3.6)
.param blanking_drawn_ns=333.6
.else
.param blanking_drawn_ns=394.2
.endif

* blanking_ns comes from make blanking alone, so the deck holds no default. The delay is almost
* all RC, so the capacitors' area scales with the blanking asked for, and the run measures what it got.
.param blanking_side={36.5e-6*sqrt(blanking_ns/blanking_drawn_ns)}

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 24u 0 10n
.control
echo "vdd_v = $&vdd_v"
let vm = vdd_v/2
save v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) v(plate1)
set wr_singlescale
set wr_vecnames
run

* carrier edges near 17 and 19 us, each followed by one DN or DP rise
meas tran blank_dn trig v(plate1) val=$&vm rise=1 td=16.9u targ v(xdut.dn) val=$&vm rise=1 td=16.9u
meas tran blank_dp trig v(plate1) val=$&vm fall=1 td=16.9u targ v(xdut.dp) val=$&vm rise=1 td=16.9u
let blanking_dn_p200_ns = blank_dn*1e9
let blanking_dp_p200_ns = blank_dp*1e9
print blanking_dn_p200_ns blanking_dp_p200_ns

let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
wrdata transfer_p200.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
alterparam dcf_target=-200
reset
run

meas tran blank_dn trig v(plate1) val=$&vm rise=1 td=16.9u targ v(xdut.dn) val=$&vm rise=1 td=16.9u
meas tran blank_dp trig v(plate1) val=$&vm fall=1 td=16.9u targ v(xdut.dp) val=$&vm rise=1 td=16.9u
let blanking_dn_m200_ns = blank_dn*1e9
let blanking_dp_m200_ns = blank_dp*1e9
print blanking_dn_m200_ns blanking_dp_m200_ns

let demo_x_integral = integ(v(xdut.demo) - v(xdut.xlpf.x))
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
wrdata transfer_m200.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq) demo_x_integral
.endc
.end
