* demod: static transfer, limits and bandwidth of hacro_demod's inverter, and the on-resistance of its switches

.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* references and VCM as in the channel
vrefp refp_src 0 {vdd/2+0.6}
vrefn refn_src 0 {vdd/2-0.6}
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 1n
crefn refn 0 1n
ib_vcm vdd ib_vcm 10u
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm
cw_vcm vcm 0 80f

* input through about the gain stage's output resistance
vin in_src 0 dc {vdd/2} ac 1
rin in_src in 100
cw_in in 0 40f

* inverter: DN passing into the filter
vdp_low dp_low 0 0
vdn_high dn_high 0 {vdd}
ib_demod vdd ib_demod 10u
xdemod vdd 0 ib_demod in vcm dp_low dn_high demo hacro_demod
cw_demo demo 0 40f
ib_lpf vdd ib_lpf 10u
xlpf vdd 0 ib_lpf demo out hacro_lpf
cload out 0 10p

* switches: DP passing in one copy and DN in another, each into 100 kOhm to a mid-supply bench source
vmid mid 0 {vdd/2}
ib_dp vdd ib_dp 10u
xdemod_dp vdd 0 ib_dp in vcm dn_high dp_low out_dp hacro_demod
rload_dp out_dp mid 100k
ib_dn vdd ib_dn 10u
xdemod_dn vdd 0 ib_dn in vcm dp_low dn_high out_dn hacro_demod
rload_dn out_dn mid 100k

.control
echo "vdd_v = $&vdd_v"
echo "switch_load_ohm = 100e3"
set wr_singlescale
set wr_vecnames
let lo = vdd_v/2 - 0.9
let hi = vdd_v/2 + 0.9
set lo = $&lo
set hi = $&hi
set top = $&vdd_v

dc vin $lo $hi 10m
wrdata demod_dc.txt v(in) v(vcm) v(xdemod.inv) v(mid) v(out_dp) v(xdemod_dn.inv) v(out_dn)
dc vin 0 $top 20m
wrdata demod_wide.txt v(in) v(vcm) v(xdemod.inv)

ac dec 20 1k 1g
let inv_mag = mag(v(xdemod.inv) / v(in))
wrdata demod_ac.txt inv_mag
.endc
.end
