* hacro_csa pseudo-resistor, settle re-centring and input pair headroom
.param vcm = {vdd/2}
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vcmq vcmq 0 {vcm}

* forced terminals: the MASS source current is the pseudo-resistor current
ib1 vdd ib1 10u
vmass mass1 0 {vcm}
vout out1 0 {vcm+0.3}
vset1 settle1 0 0
x1 vdd 0 ib1 mass1 vcmq settle1 out1 hacro_csa

* settle transient with the sensor and the carrier running
ib2 vdd ib2 10u
vset2 settle2 0 {vdd}
vp1 plate1 0 pulse({vcm-0.6} {vcm+0.6} 1u 5n 5n {2u-5n} 4u)
vp2 plate2 0 pulse({vcm+0.6} {vcm-0.6} 1u 5n 5n {2u-5n} 4u)
c1 plate1 mass2 0.5p
c2 plate2 mass2 0.5p
cp mass2 0 2p
* 0.15 pC into MASS moves OUT 0.3 V below centre
iq 0 mass2 pulse(0 150n 2u 10n 10n 990n 1)
cl out2 0 0.35p
x2 vdd 0 ib2 mass2 vcmq settle2 out2 hacro_csa

* full-scale carrier forced across the pseudo-resistor, for how closely X and G follow half of it
ib4 vdd ib4 10u
vmass4 mass4 0 {vcm}
vout4 out4 0 pulse({vcm-0.24} {vcm+0.24} 1u 20n 20n {2u-20n} 4u)
vset4 settle4 0 0
x4 vdd 0 ib4 mass4 vcmq settle4 out4 hacro_csa

* input pair on the channel's own bias, MASS and OUT at VCMQ
xbias vdd 0 ib3 ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xload_gain ib_gain ib_gain 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_demod ib_demod ib_demod 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_lpf ib_lpf ib_lpf 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_vcm ib_vcm ib_vcm 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmass3 mass3 0 {vcm}
vout3 out3 0 {vcm}
vset3 settle3 0 0
x3 vdd 0 ib3 mass3 vcmq settle3 out3 hacro_csa

.control
* Relax reltol to 1e-3 for the whole deck. At ss_cold_bcs the Newton iteration
* of every op, the transient's own included, stalls short of 1e-4 and ngspice
* falls back on a transient op that leaves the pseudo-resistor nodes unsettled.
option reltol=1e-3
op
let rpos = 0.3 / abs(i(vmass))
let pair_margin = min(vecmin(@n.x3.xm1a.nsg13_hv_pmos[vds] - @n.x3.xm1a.nsg13_hv_pmos[vdss]), vecmin(@n.x3.xm1b.nsg13_hv_pmos[vds] - @n.x3.xm1b.nsg13_hv_pmos[vdss]))
let pair_margin = min(pair_margin, vecmin(@n.x3.xm2a.nsg13_hv_pmos[vds] - @n.x3.xm2a.nsg13_hv_pmos[vdss]))
let pair_margin = min(pair_margin, vecmin(@n.x3.xm2b.nsg13_hv_pmos[vds] - @n.x3.xm2b.nsg13_hv_pmos[vdss]))
let pair_margin_mv = pair_margin * 1e3
let tail_margin_mv = (@n.x3.xmt.nsg13_hv_pmos[vds] - @n.x3.xmt.nsg13_hv_pmos[vdss]) * 1e3
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

alter vout dc = $&vddc / 2 - 0.3
op
let rneg = 0.3 / abs(i(vmass))
let r_normal_gohm = min(op1.rpos, rneg) / 1e9
echo "r_normal_gohm = $&r_normal_gohm"

* full-scale carrier, U dC / Cf = 0.24 V at 200 fF
alter vout dc = $&vddc / 2 + 0.24
op
let rpos = 0.24 / abs(i(vmass))
alter vout dc = $&vddc / 2 - 0.24
op
let rneg = 0.24 / abs(i(vmass))
let r_full_scale_gohm = min(op3.rpos, rneg) / 1e9
echo "r_full_scale_gohm = $&r_full_scale_gohm"

alter vset1 dc = $&vddc
op
let rneg = 0.3 / abs(i(vmass))
alter vout dc = $&vddc / 2 + 0.3
op
let rpos = 0.3 / abs(i(vmass))
let r_settle_mohm = max(rpos, op5.rneg) / 1e6
let r_settle_low_mohm = min(rpos, op5.rneg) / 1e6
echo "r_settle_mohm = $&r_settle_mohm"
echo "r_settle_low_mohm = $&r_settle_low_mohm"

tran 5n 60u
let dev = v(out2) - v(vcmq)
meas tran offset_start_v find dev at=3.2u
meas tran t_centred when dev=-0.01 rise=1 from=3.2u
let recentre_us = t_centred * 1e6 - 3
echo "recentre_us = $&recentre_us"
meas tran offset_end_v find dev at=59u

* X must swing by half the carrier, and G with X, or each half rectifies the carrier
meas tran x_pp pp v(x4.x) from=51u to=59u
meas tran g_pp pp v(x4.g) from=51u to=59u
let x_follow = x_pp / 0.48
let g_follow = g_pp / x_pp
echo "x_follow = $&x_follow"
echo "g_follow = $&g_follow"
.endc
.end
