* channel: OUT - VCM on dC plateaus of 0, -100 and +100 fF, from the operating point at dC = 0

.include rig.inc
.param tclk=1u
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* plateaus: 0 fF to 100 us, +100 fF to 850 us, -100 fF to 1.25 ms
* The +100 fF plateau is long enough for the filter to settle to about 0.02% at every corner, so OUT
* and the settled-filter-input estimate can be compared there.
vdcf dcf 0 pwl(0 0 100u 0 110u 100 850u 100 860u -100 1250u -100)
.include settled.inc

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.
.tran 0.125u 1250u 0 10n
.control
echo "vdd_v = $&vdd_v"
save v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
run
linearize v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(out) v(vcm) v(dcf) v(xdut.demo) v(xdut.dp) v(xdut.dn) v(xdut.xlpf.x) v(xdut.xlpf.y) v(xdut.csao) v(xdut.vcmq)
.endc
.end
