amps_noise: in-band noise of hacro_demod in the DN state and of hacro_lpf (1 to 100 Hz), VCMQ and VCM at 250 kHz
* noise_rank.py (post) lists the largest contributors from the two dumps written below.
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ib1 vdd ib1 10u
ib2 vdd ib2 10u
ib3 vdd ib3 10u

* demodulator: IN at VCM, DN high, DP low, filter as its load
vin in 0 dc {vdd/2} ac 0
vdp dp 0 0
vdn dn 0 {vdd}
xd vdd 0 ib1 in mid dp dn dout hacro_demod
xl vdd 0 ib2 dout out hacro_lpf
cl out 0 10p

* filter alone, driven by a quiet source
vin2 in2 0 dc {vdd/2} ac 1
xl2 vdd 0 ib3 in2 out2 hacro_lpf
cl2 out2 0 10p

* reference: plates' mid-point and its quiet copy, at the carrier
vrp rp 0 dc {vdd/2+0.6} ac 0
vrn rn 0 {vdd/2-0.6}
rrp rp refp 10
rrn rn refn 10
ib4 vdd ib4 10u
xv vdd 0 ib4 refp refn vcm vcmq 0 hacro_vcm

.control
noise v(dout) vin dec 20 1 100 1
let demod_noise_uv = 1e6*onoise_total
echo demod_noise_uv = $&demod_noise_uv
print all > noise_demod.txt

noise v(out2) vin2 dec 20 1 100 1
let lpf_noise_uv = 1e6*onoise_total
echo lpf_noise_uv = $&lpf_noise_uv
print all > noise_lpf.txt

noise v(vcmq) vrp lin 1 250k 250k
let vcmq_noise_nv = 1e9*onoise_spectrum
echo vcmq_noise_nv = $&vcmq_noise_nv
noise v(vcm) vrp lin 1 250k 250k
let vcm_noise_nv = 1e9*onoise_spectrum
echo vcm_noise_nv = $&vcm_noise_nv
.endc
.end
