* csa_branches: branch currents of hacro_csa in its closed loop, as in csa_loop
.param vcm = {vdd/2}
.option gmin=1e-15

vdd vdd 0 {vdd}
vset settle 0 0
vrefp refp 0 {vcm+0.6}
vrefn refn 0 {vcm-0.6}

ib1 vdd ib1 10u
vref vref 0 {vcm}
rq vref vcmq 1meg
cq vcmq 0 10p
c1 refp mass 0.5p
c2 refn mass 0.5p
cp mass 0 2p
cl out 0 0.35p
xcsa vdd 0 ib1 mass vcmq settle out hacro_csa

.control
op
echo "out_dc_v = $&v(out)"
let supply_ua = -1e6 * i(vdd)
echo "supply_ua = $&supply_ua"
show n : ids > csa_ids.txt
.endc
.end
