* hacro_csa extracted with wiring capacitance: operating point in the closed loop
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include hacro_csa_pex.spice
.option reltol=1e-4 method=gear gmin=1e-15
.temp 27

vdd vdd 0 3.3
vset settle 0 0
ib vdd ib 10u
vcmq vcmq 0 1.65
cp mass 0 2p
xcsa vdd 0 ib mass vcmq settle out hacro_csa

.control
set num_threads=1
op
echo "out_dc_v = $&v(out)"
echo "mass_dc_v = $&v(mass)"
.endc
.end
