* clock: carrier period, DP and DN windows and plate levels of hacro_clockgen and hacro_driver with the sensor and CSA as load

.csparam vdd_v = {vdd}
.option gmin=1e-15 itl1=1000
vdd vdd 0 {vdd}

* plate references as in the channel rig
brefp refp_src 0 v = v(vdd)*(0.5 + 0.6/{vdd})
brefn refn_src 0 v = v(vdd)*(0.5 - 0.6/{vdd})
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 1n
crefn refn 0 1n

* 250 kHz clock from a CMOS bench driver through 200 Ohm
vclkn clk_drive 0 pulse(1 0 1u 5n 5n 1.995u 4u)
bclk clk_gate 0 v = v(vdd)*v(clk_drive)
xmp_clk clk_src clk_gate vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clk_src clk_gate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
rclk clk_src clk 200

xclockgen vdd 0 clk vdd ph1 ph2 dp dn settle hacro_clockgen
xdriver vdd 0 refp refn ph1 ph2 plate1 plate2 hacro_driver
cw_ph1 ph1 0 40f
cw_ph2 ph2 0 40f
cw_plate1 plate1 0 100f
cw_plate2 plate2 0 100f
cw_dp dp 0 60f
cw_dn dn 0 60f
cw_settle settle 0 40f

* sensor at dC = 0 on the charge amplifier, which the settle output drives as in the channel
csensor1 plate1 mass 0.5p
csensor2 plate2 mass 0.5p
csensor_p mass 0 2p
ib_csa vdd ib_csa 10u
vq vq_src 0 {vdd/2}
rq vq_src vcmq 1meg
cq vcmq 0 10p
xcsa vdd 0 ib_csa mass vcmq settle csao hacro_csa
cw_csao csao 0 350f

* the demodulator's switch gates load DP and DN
ib_demod vdd ib_demod 10u
vmid mid 0 {vdd/2}
xdemod vdd 0 ib_demod mid mid dp dn demo hacro_demod
cw_demo demo 0 40f

* The clock generator has no operating point of its own, so the run starts from zero state (as
* benches/blocks/clockgen.sp does) and the record from 10 us, after its first irregular periods.
.tran 2n 23u 10u 10n uic
.control
echo "vdd_v = $&vdd_v"
save v(plate1) v(dp) v(dn) v(refp) v(refn)
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt v(plate1) v(dp) v(dn) v(refp) v(refn)
.endc
.end
