* hacro_clockgen settle timer: length after a 1 us and a 1 ms supply ramp, and with CLK 0.3 ms late

.param vdd = 3.3
.param tramp = 1u
.param clkdel = 0
.csparam vddc = {vdd}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* CMOS bench clock on the ramping supply, gate 1 mV inside the rails, 20 fF of wiring
vphase phase 0 pulse(0.9997 0.0003 {clkdel+1u} 5n 5n {2u-5n} 4u)
bclk clkgate 0 v = v(vdd)*v(phase)
xmp_clk clksrc clkgate vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clksrc clkgate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cclksrc clksrc 0 20f
rclk clksrc clk 200

xbias vdd 0 ib1 ib2 ib3 ib4 ib5 biasok hacro_bias
xload1 ib1 ib1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload4 ib4 ib4 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload5 ib5 ib5 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclk vdd 0 clk biasok ph1 ph2 dp dn settle hacro_clockgen

* channel loads with their wiring: driver gates, demodulator switches, CSA settle input
cph1 ph1 0 140f
cph2 ph2 0 140f
cdp dp 0 110f
cdn dn 0 110f
csettle settle 0 60f

.control
save v(vdd) v(clk) v(settle) v(xclk.sg) v(xclk.rst) v(xclk.count)
let vhalf = vddc/2

* The kit's MOS models stall ('timestep too small') at the blanking edges with longer steps.

* 1 us ramp, CLK running
tran 10n 300u 0 10n uic
let gap = v(vdd) - v(settle)
meas tran t_vdd when v(vdd)=1.5
meas tran t_start when v(xclk.rst)=$&vhalf fall=last
meas tran t_settle when v(settle)=$&vhalf fall=last
let t_high_end = t_settle - 1u
let t_low_start = t_settle + 4u
meas tran settle_gap max gap from=$&t_vdd to=$&t_high_end
meas tran settle_after max v(settle) from=$&t_low_start to=300u
let settle_droop_fast_mv = settle_gap*1e3
let settle_after_fast_mv = settle_after*1e3
let count_start_fast_us = t_start*1e6
let settle_fast_us = (t_settle - t_start)*1e6
let settle_fast_periods = (t_settle - t_start)/4u
print count_start_fast_us settle_fast_us settle_fast_periods settle_droop_fast_mv settle_after_fast_mv

* 1 ms ramp, CLK running
alterparam tramp = 1m
reset
tran 10n 1.2m 0 10n uic
let gap = v(vdd) - v(settle)
meas tran t_vdd_slow when v(vdd)=1.5
meas tran supply_good_trip_v find v(vdd) when v(xclk.sg)=$&vhalf rise=last
meas tran t_start_slow when v(xclk.rst)=$&vhalf fall=last
meas tran t_settle_slow when v(settle)=$&vhalf fall=last
let t_high_end = t_settle_slow - 1u
let t_low_start = t_settle_slow + 4u
meas tran settle_gap_slow max gap from=$&t_vdd_slow to=$&t_high_end
meas tran settle_after_slow max v(settle) from=$&t_low_start to=1.2m
let settle_droop_slow_mv = settle_gap_slow*1e3
let settle_after_slow_mv = settle_after_slow*1e3
let count_start_slow_us = t_start_slow*1e6
let settle_slow_us = (t_settle_slow - t_start_slow)*1e6
let settle_slow_periods = (t_settle_slow - t_start_slow)/4u
print count_start_slow_us settle_slow_us settle_slow_periods
print settle_droop_slow_mv settle_after_slow_mv

* 1 us ramp, first CLK edge 0.3 ms after the supply
alterparam tramp = 1u
alterparam clkdel = 300u
reset
tran 10n 560u 0 10n uic
let gap = v(vdd) - v(settle)
meas tran t_vdd_late when v(vdd)=1.5
meas tran t_start_late when v(xclk.rst)=$&vhalf fall=last
meas tran t_clock when v(clk)=$&vhalf rise=1
meas tran t_settle_late when v(settle)=$&vhalf fall=last
let t_high_end = t_settle_late - 1u
meas tran settle_gap_late max gap from=$&t_vdd_late to=$&t_high_end
meas tran count_before_clock find v(xclk.count) at=$&t_clock
let settle_droop_late_mv = settle_gap_late*1e3
let count_before_clock_mv = count_before_clock*1e3
let clock_wait_us = (t_clock - t_start_late)*1e6
let settle_late_us = (t_settle_late - t_clock)*1e6
let settle_late_periods = (t_settle_late - t_clock)/4u
print clock_wait_us count_before_clock_mv settle_droop_late_mv settle_late_us settle_late_periods
.endc
.end
