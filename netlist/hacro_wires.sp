* hacro_wires: estimated wire capacitance of the channel's nets, for schematic simulation
* Values assume the CSA and the sensor pad together and the filter capacitors at the far end.

.subckt hacro_wires VSS MASS vcmq csao gaino demo OUT VCM PLATE1 PLATE2 ph1 ph2 dp dn settle biasok
+ ib_csa ib_gain ib_demod ib_lpf ib_vcm

* MASS, vcmq and csao have no estimate: the drawn CSA carries their wiring in its extraction

* signal path
cw_gaino gaino VSS 40f
cw_demo demo VSS 40f
cw_out OUT VSS 60f
cw_vcm VCM VSS 80f

* plate drive, to the sensor pads
cw_plate1 PLATE1 VSS 100f
cw_plate2 PLATE2 VSS 100f

* clocks and control across the block
cw_ph1 ph1 VSS 40f
cw_ph2 ph2 VSS 40f
cw_dp dp VSS 60f
cw_dn dn VSS 60f
cw_settle settle VSS 40f
cw_biasok biasok VSS 20f

* bias lines
cw_ib_csa ib_csa VSS 50f
cw_ib_gain ib_gain VSS 50f
cw_ib_demod ib_demod VSS 80f
cw_ib_lpf ib_lpf VSS 100f
cw_ib_vcm ib_vcm VSS 50f

.ends hacro_wires
