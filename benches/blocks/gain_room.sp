* gain_room: output range of hacro_gain against the full-scale carrier, on the channel's own bias and VCM
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vrp rp 0 {vdd/2+0.6}
vrn rn 0 {vdd/2-0.6}
rrp rp refp 10
rrn rn refn 10
crp refp 0 10p
crn refn 0 10p

* bias and references as in the channel
xbias vdd 0 ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xload_csa ib_csa ib_csa 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm

* the CSA output stands in as a swept source; demodulator and filter load the stage, DN state
vin in 0 dc {vdd/2}
vdp dp 0 0
vdn dn 0 {vdd}
xgain vdd 0 ib_gain in vcm gaino hacro_gain
xdemod vdd 0 ib_demod gaino vcm dp dn demo hacro_demod
xlpf vdd 0 ib_lpf demo out hacro_lpf
cw_gaino gaino 0 40f
cload out 0 10p

* Cf of the CSA at this corner, for the full-scale carrier U dC / Cf
vcf cfp 0 dc 0 ac 1
xcf cfp 0 cap_cmim w=18.2u l=18.2u m=1

.control
op
let vq = v(vcmq)
let out_centre = v(gaino)
let lo = vq - 0.7
let hi = vq + 0.7
set vq = $&vq
set lo = $&lo
set hi = $&hi
echo "vcmq_v = $&vq"

ac lin 1 1meg 1meg
let cf = mag(i(vcf)) / (2 * pi * 1e6)
let carrier_v = 0.6 * 200e-15 / cf
let cf_pf = cf * 1e12
echo "cf_pf = $&cf_pf"

* swept about VCMQ; the usable range ends where the small-signal gain falls 1% below its centre value
dc vin $lo $hi 1m
let gain = deriv(v(gaino))
let centre = length(gain) / 2
let g0 = gain[centre]
let gnorm = gain / g0
meas dc in_top when gnorm=0.99 fall=1 from=$vq
meas dc in_bottom when gnorm=0.99 rise=last to=$vq
meas dc out_top find v(gaino) at=in_top
meas dc out_bottom find v(gaino) at=in_bottom
let swing = g0 * ac1.carrier_v
let room_top_mv = (out_top - op1.out_centre - swing) * 1e3
let room_bottom_mv = (op1.out_centre - swing - out_bottom) * 1e3
let full_scale_top_v = op1.out_centre + swing
let full_scale_bottom_v = op1.out_centre - swing
echo "gain = $&g0"
echo "full_scale_top_v = $&full_scale_top_v"
echo "full_scale_bottom_v = $&full_scale_bottom_v"
echo "out_top_v = $&out_top"
echo "out_bottom_v = $&out_bottom"
echo "room_top_mv = $&room_top_mv"
echo "room_bottom_mv = $&room_bottom_mv"
.endc
.end
