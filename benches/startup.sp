* hacro_bias start-up from zero state with a 1 us and a 1 ms supply ramp, outputs into diode-connected NMOS loads

.param vdd = 3.3
.param ramp = 1u
.csparam vddc = {vdd}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias

* block loads, diode-connected like each block's own bias input
vsense ib_csa ld_csa 0
xload1 ld_csa ld_csa 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload2 ib_gain ib_gain 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload3 ib_demod ib_demod 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload4 ib_lpf ib_lpf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload5 ib_vcm ib_vcm 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set wr_singlescale
set wr_vecnames
save i(vsense)

* fast ramp
tran 5n 40u 0 20n uic
wrdata startup_fast.txt i(vsense)
echo "ramp_fast_end_s = 1e-6"
meas tran ifast find i(vsense) at=40u
let i95 = 0.95*ifast
meas tran t95fast when i(vsense)=$&i95 cross=1
let check_fast_us = (t95fast - 1u)*1e6
if check_fast_us < 0
  let check_fast_us = 0
end
let ifinal_fast_ua = ifast*1e6
print check_fast_us ifinal_fast_ua

* slow ramp
alterparam ramp = 1m
reset
tran 100n 1.05m 0 1u uic
wrdata startup_slow.txt i(vsense)
echo "ramp_slow_end_s = 1e-3"
meas tran islow find i(vsense) at=1.05m
let i95 = 0.95*islow
meas tran t95slow when i(vsense)=$&i95 cross=1
let check_slow_us = (t95slow - 1m)*1e6
if check_slow_us < 0
  let check_slow_us = 0
end
let ifinal_slow_ua = islow*1e6
print check_slow_us ifinal_slow_ua
.endc
.end
