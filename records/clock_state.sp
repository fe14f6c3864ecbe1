* clock_state: every node of the clock generator once settle mode has ended, CLK low

vdd vdd 0 pwl(0 0 5u {vdd})
bclk clk_drive 0 v = v(vdd)*v(clk_norm)
vclkn clk_norm 0 pulse(1 0 1u 5n 5n 1.995u 4u)
xmp_clk clk_src clk_drive vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clk_src clk_drive 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
rclk clk_src clk 200
xclockgen vdd 0 clk vdd ph1 ph2 dp dn settle hacro_clockgen
xdriver vdd 0 refp refn ph1 ph2 plate1 plate2 hacro_driver
brefp refp 0 v = v(vdd)*(0.5 + 0.6/{vdd})
brefn refn 0 v = v(vdd)*(0.5 - 0.6/{vdd})
cp1 plate1 0 1.5p
cp2 plate2 0 1.5p
cdp dp 0 60f
cdn dn 0 60f

* 1.5 us into a CLK-low half-period, as at the operating point
.tran 0.5u 304.5u 304u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_state.txt all
meas tran settle_end find v(settle) at=304.5u
.endc
.end
