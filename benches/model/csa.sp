* csa: static transfer, edge response and droop of hacro_csa in its loop, sensor in charge form, dC stepped while the carrier runs

.csparam vdd_v = {vdd}
.option gmin=1e-15 itl1=1000
.include ../sensor.inc
vdd vdd 0 {vdd}

* plate references as in the channel rig
brefp refp_src 0 v = v(vdd)*(0.5 + 0.6/{vdd})
brefn refn_src 0 v = v(vdd)*(0.5 - 0.6/{vdd})
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 1n
crefn refn 0 1n

* plate phases from bench drivers; PLATE1 is high while PH1 is low, from 1 us on in every period
vph1 ph1_src 0 pulse({vdd} 0 1u 3n 3n 1.997u 4u)
vph2 ph2_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100
cw_ph1 ph1 0 40f
cw_ph2 ph2 0 40f
xdriver vdd 0 refp refn ph1 ph2 plate1 plate2 hacro_driver
cw_plate1 plate1 0 100f
cw_plate2 plate2 0 100f

* One run for each dC level, each from the operating point at dC = 0: the level is reached in half a
* period and held for one and a half, and the record ends just after the last DP window closes. A
* staircase in one run is no use here, because the pseudo-resistor rectifies the larger carriers and
* the centre drifts by several mV at 300 fF.
.param dcf_level=100
vdcf dcf 0 pwl(0 0 5.1u 0 7.1u {dcf_level} 14u {dcf_level})
xsensor plate1 plate2 mass 0 dcf hacro_sensor

* charge amplifier, quiet reference and VCM from hacro_vcm
* The operating point is found in settle mode, as the channel starts, because in normal mode it
* failed at ff_hot. SETTLE falls at 0.5 us, half a microsecond before the first plate edge.
vsettle settle_src 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
rsettle settle_src settle 1k
cw_settle settle 0 40f
ib_vcm vdd ib_vcm 10u
xvcm vdd 0 ib_vcm refp refn vcm vcmq settle hacro_vcm
cw_vcm vcm 0 80f
ib_csa vdd ib_csa 10u
xcsa vdd 0 ib_csa mass vcmq settle csao hacro_csa

* next stage
ib_gain vdd ib_gain 10u
xgain vdd 0 ib_gain csao vcm gaino hacro_gain
cw_gaino gaino 0 40f

* levels over full scale and room, and an overload for the output limits (at 1500 fF the run
* stalled at the end of the ramp, "timestep too small" on the sensor)
.tran 5n 13.1u 0 20n
.control
echo "vdd_v = $&vdd_v"
save v(csao) v(vcm) v(dcf) v(plate1) v(refp) v(refn)
set wr_singlescale
set wr_vecnames
foreach level 100 200 300 -100 -200 -300 1000
  alterparam dcf_level = $level
  reset
  run
  wrdata csa_$level v(csao) v(vcm) v(dcf) v(plate1) v(refp) v(refn)
  destroy
end
.endc
.end
