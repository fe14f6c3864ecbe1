* Channel rig: the hacro channel with the sensor, its references, clock and output load
* The deck gives vdd (supply node), dcf (dC in fF) and the parameter tclk (first CLK edge).

.include ../netlist/hacro.sp
.include ../netlist/hacro_wires.sp
.include sensor.inc

* plate references follow the supply, VDD/2 +- 0.6 V once it is up
brefp refp_src 0 v = v(vdd)*(0.5 + 0.6/{vdd})
brefn refn_src 0 v = v(vdd)*(0.5 - 0.6/{vdd})
* Each plate edge draws about 1 pC from a reference. With 10 pF on it the node sagged by tens of mV
* and the run stalled on it ('timestep too small', trouble with node refp) at ss_cold and ss_cold_bcs,
* so the references carry the 1 nF of decoupling that a board gives them.
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 1n
crefn refn 0 1n

* 250 kHz clock through 200 Ohm, from a CMOS bench driver on the supply
* An ideal source that holds the clock input exactly at a rail stalls the PSP model at the next edge.
vclkn clk_drive 0 pulse(1 0 {tclk} 5n 5n 1.995u 4u)
bclk clk_gate 0 v = v(vdd)*v(clk_drive)
xmp_clk clk_src clk_gate vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clk_src clk_gate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
rclk clk_src clk 200

xdut vdd 0 clk refp refn plate1 plate2 mass out vcm hacro
xsensor plate1 plate2 mass 0 dcf hacro_sensor
cload out 0 10p
