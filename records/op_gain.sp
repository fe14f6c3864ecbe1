* op_gain: operating point of hacro_gain alone, in the channel's state at dC = 0 with CLK low and settle mode over

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0

* bias and VCM from the channel's own blocks
vrefp refp 0 {vdd/2+0.6}
vrefn refn 0 {vdd/2-0.6}
xbias vdd 0 ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm
xload_csa ib_csa ib_csa 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_demod ib_demod ib_demod 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_lpf ib_lpf ib_lpf 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xgain vdd 0 ib_gain vcmq vcm gaino hacro_gain

.control
op
print all > op_gain.txt
.endc
.end
