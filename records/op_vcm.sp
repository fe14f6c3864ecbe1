* op_vcm: operating point of hacro_vcm alone, in the channel's state at dC = 0 with CLK low and settle mode over

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0

vrefp refp 0 {vdd/2+0.6}
vrefn refn 0 {vdd/2-0.6}
iib vdd ib_vcm 10u
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm

.control
op
print all > op_vcm.txt
.endc
.end
