* lpf: buffer gain, offset and limits of hacro_lpf, and its Sallen-Key components from two source resistances

.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* The two bench resistors add to R1, so the two denominators give R1, R2, C1 and C2.
.param source_a=10k source_b=300k
.csparam source_a_ohm = {source_a}
.csparam source_b_ohm = {source_b}
vin in_src 0 dc {vdd/2} ac 1
rsource_a in_src in_a {source_a}
rsource_b in_src in_b {source_b}
ib_a vdd ib_a 10u
xlpf_a vdd 0 ib_a in_a out_a hacro_lpf
cload_a out_a 0 10p
ib_b vdd ib_b 10u
xlpf_b vdd 0 ib_b in_b out_b hacro_lpf
cload_b out_b 0 10p

.control
echo "vdd_v = $&vdd_v"
echo "source_a_ohm = $&source_a_ohm"
echo "source_b_ohm = $&source_b_ohm"
set wr_singlescale
set wr_vecnames
let lo = vdd_v/2 - 0.9
let hi = vdd_v/2 + 0.9
set lo = $&lo
set hi = $&hi
set top = $&vdd_v

dc vin $lo $hi 10m
wrdata lpf_dc.txt v(in_src) v(out_a)
dc vin 0 $top 20m
wrdata lpf_wide.txt v(in_src) v(out_a)

ac dec 40 10 100k
let real_a = real(v(out_a))
let imag_a = imag(v(out_a))
let real_b = real(v(out_b))
let imag_b = imag(v(out_b))
wrdata lpf_ac.txt real_a imag_a real_b imag_b
.endc
.end
