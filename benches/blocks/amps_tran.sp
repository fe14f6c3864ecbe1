amps_tran: gain accuracy and settling of hacro_gain, the demodulator inverter and the VCM buffer, and supply currents
.csparam vddc = {vdd}

* supplies, one per block for its current
vdd vdd 0 {vdd}
vddv vddv 0 {vdd}
vddg vddg 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
vrp rp 0 {vdd/2+0.6}
vrn rn 0 {vdd/2-0.6}
rrp rp refp 10
rrn rn refn 10
vmid mid 0 {vdd/2}

* chain: full-scale CSA carrier (+-0.24 V, 20 ns edges) into the gain stage, DN state
ib1 vdd ib1 10u
ib2 vdd ib2 10u
ib3 vdd ib3 10u
ib4 vdd ib4 10u
vin in 0 pulse({vdd/2-0.24} {vdd/2+0.24} 1u 20n 20n {2u-20n} 4u)
vdp dp 0 0
vdn dn 0 {vdd}
xv vddv 0 ib1 refp refn vcm vcmq 0 hacro_vcm
xg vddg 0 ib2 in vcm gout hacro_gain
xd vddd 0 ib3 gout vcm dp dn dout hacro_demod
xl vddl 0 ib4 dout out hacro_lpf
cl out 0 10p

* inverter alone: +-0.72 V about an ideal VCM, same carrier timing, lpf load
ib5 vdd ib5 10u
ib6 vdd ib6 10u
vin2 in2 0 pulse({vdd/2-0.72} {vdd/2+0.72} 1u 20n 20n {2u-20n} 4u)
xd2 vdd 0 ib5 in2 mid dp dn dout2 hacro_demod
xl2 vdd 0 ib6 dout2 out2 hacro_lpf
cl2 out2 0 10p

* small steps for the closed-loop time constants
ib7 vdd ib7 10u
ib8 vdd ib8 10u
ib9 vdd ib9 10u
vin3 in3 0 pulse({vdd/2} {vdd/2+0.01} 1u 1n 1n 10u 20u)
xg3 vdd 0 ib7 in3 mid gout3 hacro_gain
xd3 vdd 0 ib8 gout3 mid dp dn dout3 hacro_demod
vin4 in4 0 pulse({vdd/2} {vdd/2+0.01} 1u 1n 1n 10u 20u)
xd4 vdd 0 ib9 in4 mid dp dn dout4 hacro_demod

* VCM buffer: R1 current steps of +-48 uA with 2 ns edges
ib10 vdd ib10 10u
xv5 vdd 0 ib10 refp refn vcm5 vcmq5 0 hacro_vcm
ir1 vcm5 0 pulse(-48u 48u 1u 2n 2n {2u-2n} 4u)

.control
op
let vcm_supply_ma = -i(vddv)*1000
let gain_supply_ma = -i(vddg)*1000
let demod_supply_ma = -i(vddd)*1000
let lpf_supply_ma = -i(vddl)*1000
let vcm_error_mv = (v(vcm) - (v(refp) + v(refn))/2)*1000
echo vcm_supply_ma = $&vcm_supply_ma
echo gain_supply_ma = $&gain_supply_ma
echo demod_supply_ma = $&demod_supply_ma
echo lpf_supply_ma = $&lpf_supply_ma
echo vcm_error_mv = $&vcm_error_mv

tran 1n 7u
* gain: settled levels at the end of each half period
meas tran gin_hi find v(in) at=2.95u
meas tran gin_lo find v(in) at=4.95u
meas tran gout_hi find v(gout) at=2.95u
meas tran gout_lo find v(gout) at=4.95u
meas tran gvcm_hi find v(vcm) at=2.95u
meas tran gvcm_lo find v(vcm) at=4.95u
let gain = (gout_hi - gout_lo)/(gin_hi - gin_lo)
echo gain = $&gain
let gain_error_pct = 100*(gain/3 - 1)
echo gain_error_pct = $&gain_error_pct
* residue 400 ns after the falling edge, relative to the step
meas tran g400 find v(gout) at=3.42u
let gain_residue_400ns_ppm = 1e6*(g400 - gout_lo)/(gout_hi - gout_lo)
echo gain_residue_400ns_ppm = $&gain_residue_400ns_ppm
meas tran vcm_dip_mv_raw max v(vcm) from=3u to=3.4u
meas tran vcm_min_raw min v(vcm) from=3u to=3.4u
let vcm_carrier_dev_mv = 1000*max(abs(vcm_dip_mv_raw - gvcm_lo), abs(vcm_min_raw - gvcm_lo))
echo vcm_carrier_dev_mv = $&vcm_carrier_dev_mv
meas tran v400 find v(vcm) at=3.42u
let vcm_residue_400ns_uv = 1e6*(v400 - gvcm_lo)
echo vcm_residue_400ns_uv = $&vcm_residue_400ns_uv

* inverter in the chain, driven by the gain stage
meas tran cinv_lo find v(xd.inv) at=2.95u
meas tran cinv_hi find v(xd.inv) at=4.95u
meas tran cinv400 find v(xd.inv) at=3.42u
let chain_inverter_residue_400ns_ppm = 1e6*(cinv400 - cinv_hi)/(cinv_hi - cinv_lo)
echo chain_inverter_residue_400ns_ppm = $&chain_inverter_residue_400ns_ppm

* inverter alone, a 20 ns full-scale step: INV = 2 VCM - IN
meas tran iin_hi find v(in2) at=2.95u
meas tran iin_lo find v(in2) at=4.95u
meas tran iout_hi find v(xd2.inv) at=2.95u
meas tran iout_lo find v(xd2.inv) at=4.95u
let inverter_gain = (iout_hi - iout_lo)/(iin_hi - iin_lo)
let inverter_gain_error_pct = 100*(-inverter_gain - 1)
echo inverter_gain = $&inverter_gain
echo inverter_gain_error_pct = $&inverter_gain_error_pct
meas tran i400 find v(xd2.inv) at=3.42u
let inverter_residue_400ns_ppm = 1e6*(i400 - iout_lo)/(iout_hi - iout_lo)
echo inverter_residue_400ns_ppm = $&inverter_residue_400ns_ppm

* small-step time constants from the 10-90% time
meas tran g0 find v(gout3) at=0.99u
meas tran g1 find v(gout3) at=2.9u
let g10 = g0 + 0.1*(g1 - g0)
let g90 = g0 + 0.9*(g1 - g0)
meas tran tg10 when v(gout3)=g10 rise=1 from=1u
meas tran tg90 when v(gout3)=g90 rise=1 from=1u
let gain_tau_ns = 1e9*(tg90 - tg10)/ln(9)
echo gain_tau_ns = $&gain_tau_ns
meas tran d0 find v(xd4.inv) at=0.99u
meas tran d1 find v(xd4.inv) at=2.9u
let d10 = d0 + 0.1*(d1 - d0)
let d90 = d0 + 0.9*(d1 - d0)
meas tran td10 when v(xd4.inv)=d10 fall=1 from=1u
meas tran td90 when v(xd4.inv)=d90 fall=1 from=1u
let inverter_tau_ns = 1e9*(td90 - td10)/ln(9)
echo inverter_tau_ns = $&inverter_tau_ns

* VCM buffer: dip after the current step and its decay to 1/e
meas tran vfin find v(vcm5) at=2.95u
meas tran vmin min v(vcm5) from=1u to=2u
meas tran tmin min_at v(vcm5) from=1u to=2u
let vcm_step_dip_mv = 1000*(vfin - vmin)
let ve = vfin - (vfin - vmin)/exp(1)
meas tran te when v(vcm5)=ve rise=1 from=tmin
let vcm_tau_ns = 1e9*(te - tmin)
echo vcm_step_dip_mv = $&vcm_step_dip_mv
echo vcm_tau_ns = $&vcm_tau_ns
.endc
.end
