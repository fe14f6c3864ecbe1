* gain: static transfer, output limits and bandwidth of hacro_gain with the demodulator and filter as its load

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

* input through about the charge amplifier's output resistance
vin in_src 0 dc {vdd/2} ac 1
rin in_src in 1k
ib_gain vdd ib_gain 10u
xgain vdd 0 ib_gain in vcm gaino hacro_gain
cw_gaino gaino 0 40f

* load: demodulator with DP passing, and the filter
vdp dp 0 {vdd}
vdn dn 0 0
ib_demod vdd ib_demod 10u
xdemod vdd 0 ib_demod gaino vcm dp dn demo hacro_demod
cw_demo demo 0 40f
ib_lpf vdd ib_lpf 10u
xlpf vdd 0 ib_lpf demo out hacro_lpf
cload out 0 10p

.control
echo "vdd_v = $&vdd_v"
set wr_singlescale
set wr_vecnames
let lo = vdd_v/2 - 0.3
let hi = vdd_v/2 + 0.3
set lo = $&lo
set hi = $&hi
set top = $&vdd_v

* about VCM for the polynomial, then rail to rail for the limits
dc vin $lo $hi 5m
wrdata gain_dc.txt v(in) v(vcm) v(gaino)
dc vin 0 $top 20m
wrdata gain_wide.txt v(in) v(vcm) v(gaino)

ac dec 20 1k 1g
let gain_mag = mag(v(gaino) / v(in))
wrdata gain_ac.txt gain_mag
.endc
.end
