* op_csa: operating point of hacro_csa alone, in the channel's state at dC = 0 with CLK low and settle mode over

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0

* The channel holds these nodes with .ic while its operating point is solved, and any charge that
* this leaves on MASS only the pseudo-resistor removes, slowly when cold. The bias and VCMQ therefore
* come from the channel's own blocks, since a 10 uA bench bias put the carrier 0.13 V off centre at
* ss_cold.
vrefp refp 0 {vdd/2+0.6}
vrefn refn 0 {vdd/2-0.6}
xbias vdd 0 ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm
xload_gain ib_gain ib_gain 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_demod ib_demod ib_demod 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_lpf ib_lpf ib_lpf 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.include ../benches/sensor.inc
.option gmin=1e-15
vplate1 plate1 0 {vdd/2-0.6}
vplate2 plate2 0 {vdd/2+0.6}
vdcf dcf 0 0
xsensor plate1 plate2 mass 0 dcf hacro_sensor
xcsa vdd 0 ib_csa mass vcmq low csao hacro_csa
cload csao 0 0.3p

.control
op
print all > op_csa.txt
.endc
.end
