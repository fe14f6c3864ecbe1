* hacro: capacitance readout channel, top level
* Leaf cells are the xschem schematics in cells/. Estimated wire loads are in hacro_wires.sp.

.subckt hacro VDD VSS CLK REFP REFN PLATE1 PLATE2 MASS OUT VCM

* bias and references
xbias VDD VSS ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xvcm VDD VSS ib_vcm REFP REFN VCM vcmq settle hacro_vcm

* phases, blanking and settle timer
xclockgen VDD VSS CLK biasok ph1 ph2 dp dn settle hacro_clockgen
xdriver VDD VSS REFP REFN ph1 ph2 PLATE1 PLATE2 hacro_driver

* signal path
xcsa VDD VSS ib_csa MASS vcmq settle csao hacro_csa
xgain VDD VSS ib_gain csao VCM gaino hacro_gain
xdemod VDD VSS ib_demod gaino VCM dp dn demo hacro_demod
xlpf VDD VSS ib_lpf demo OUT hacro_lpf

* estimated wiring, dropped net by net once a block is drawn
xwires VSS MASS vcmq csao gaino demo OUT VCM PLATE1 PLATE2 ph1 ph2 dp dn settle biasok
+ ib_csa ib_gain ib_demod ib_lpf ib_vcm hacro_wires

.ends hacro
