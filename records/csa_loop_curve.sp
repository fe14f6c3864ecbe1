* csa_loop_curve: the csa_loop bench, writing its loop gain curve for the datasheet
.param vcm = {vdd/2}
.csparam vddc = {vdd}

* The normal-mode pseudo-resistor carries femtoamperes at the operating point,
* below the default gmin, so the operating point needs a smaller gmin.
.option gmin=1e-15

vdd vdd 0 {vdd}
vset settle 0 0
vrefp refp 0 {vcm+0.6}
vrefn refn 0 {vcm-0.6}

* channel: sensor at its DC plate levels, filtered VCMQ stand-in
ib1 vdd ib1 10u
vref vref 0 {vcm}
rq vref vcmq 1meg
cq vcmq 0 10p
c1 refp mass 0.5p
c2 refn mass 0.5p
cp mass 0 2p
* 0.3 pF gate of the gain stage plus 50 fF of wire, until hacro_gain exists
cl out 0 0.35p
iout 0 out dc 0 ac 1
xcsa vdd 0 ib1 mass vcmq settle out hacro_csa

* twin with the loop opened: DC through the inductor, MASS held at AC by the capacitor
ib2 vdd ib2 10u
vq2 vcmq2 0 {vcm}
lbreak out2 mass2 1g
chold mass2 hold 1
vhold hold 0 {vcm}
cl2 out2 0 0.35p
iout2 0 out2 dc 0 ac 1
xopen vdd 0 ib2 mass2 vcmq2 settle out2 hacro_csa

.control
op
echo "out_dc_v = $&v(out)"
ac dec 20 1 1g

* Cf and the pseudo-resistor sit inside the cell, so the loop is opened at OUT by
* Blackman's formula: Y_closed = Y_held * (1 + T). Y_held is the twin's output
* admittance less the part of Cf that MASS follows in the closed loop (0.5 pF
* nominal, a term under 1% of Y_held at crossover).
let beta = v(mass) / v(out)
let yheld = 1 / v(out2) - j(2 * pi * frequency) * 0.5e-12 * beta
let loop = 1 / (v(out) * yheld) - 1
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac fu when loop_db=0
meas ac ph_fu find loop_ph at=fu
let phase_margin_deg = 180 + ph_fu
let unity_gain_mhz = fu / 1e6
let tau_ns = 1e9 / (2 * pi * fu)
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "tau_ns = $&tau_ns"

set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata csa_loop_curve.txt loop_db loop_ph

* below the dominant pole and above the pseudo-resistor corner: A0 times Cf/C
meas ac dc_loop_gain_db find loop_db at=10
let beta_mag = mag(beta)
meas ac feedback_factor find beta_mag at=1e5
.endc
.end
