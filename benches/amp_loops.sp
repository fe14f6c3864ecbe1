amp_loops: loop gain of the gain stage, the demodulator's inverter, the filter amplifier and the VCM buffer, each in its circuit with its real load
* Every amplifier's 40 Ohm lead (RLB) is opened and replaced by a probe source and a current source,
* and each loop is read with Middlebrook's double injection, so the loading on both sides of the
* break (the inverter's large input capacitance among it) stays in place. The filter's lead sits at
* its output, ahead of both the buffer feedback and the Sallen-Key path through CA.

.csparam vddc = {vdd}

* supplies and plate references
vdd vdd 0 {vdd}
vrp rp 0 {vdd/2+0.6}
vrn rn 0 {vdd/2-0.6}
rrp rp refp 10
rrn rn refn 10
ibv vdd ibv 10u
ibg vdd ibg 10u
ibd vdd ibd 10u
ibl vdd ibl 10u

* CSA output at the mid-point, DN state
vin in 0 {vdd/2}
vdp dp 0 0
vdn dn 0 {vdd}

* channel from VCM to OUT
xv vdd 0 ibv refp refn vcm vcmq 0 hacro_vcm
xg vdd 0 ibg in vcm gout hacro_gain
xd vdd 0 ibd gout vcm dp dn dout hacro_demod
xl vdd 0 ibl dout out hacro_lpf
cl out 0 10p

* probes in place of the gate leads: source from the feedback side to the gate side
vpg xg.g1 xg.fb dc 0 ac 0
ijg 0 xg.g1 dc 0 ac 0
vpd xd.g1 xd.vg dc 0 ac 0
ijd 0 xd.g1 dc 0 ac 0
vpl out xl.ao dc 0 ac 0
ijl 0 out dc 0 ac 0
vpv xv.g1 vcm dc 0 ac 0
ijv 0 xv.g1 dc 0 ac 0

.control
alter @n.xg.xrlb.nr1[m] = 1e-9
alter @n.xd.xrlb.nr1[m] = 1e-9
alter @n.xl.xrlb.nr1[m] = 1e-9
alter @n.xv.xrlb.nr1[m] = 1e-9

* gain stage
alter @vpg[acmag] = 1
ac dec 20 10 1g
let tv = -v(xg.fb)/v(xg.g1)
alter @vpg[acmag] = 0
alter @ijg[acmag] = 1
ac dec 20 10 1g
let ti = i(vpg)/(1 - i(vpg))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac gain_fc_hz when tmag=1 fall=1
meas ac gain_phase find tph at=gain_fc_hz
meas ac gain_a0_db find vdb(t) at=10
let gain_pm_deg = 180 + gain_phase
alter @ijg[acmag] = 0

* demodulator inverter
alter @vpd[acmag] = 1
ac dec 20 10 1g
let tv = -v(xd.vg)/v(xd.g1)
alter @vpd[acmag] = 0
alter @ijd[acmag] = 1
ac dec 20 10 1g
let ti = i(vpd)/(1 - i(vpd))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac inverter_fc_hz when tmag=1 fall=1
meas ac inverter_phase find tph at=inverter_fc_hz
meas ac inverter_a0_db find vdb(t) at=10
let inverter_pm_deg = 180 + inverter_phase
alter @ijd[acmag] = 0

* filter amplifier
alter @vpl[acmag] = 1
ac dec 20 10 1g
let tv = -v(xl.ao)/v(out)
alter @vpl[acmag] = 0
alter @ijl[acmag] = 1
ac dec 20 10 1g
let ti = i(vpl)/(1 - i(vpl))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac filter_fc_hz when tmag=1 fall=1
meas ac filter_phase find tph at=filter_fc_hz
meas ac filter_a0_db find vdb(t) at=10
let filter_pm_deg = 180 + filter_phase
alter @ijl[acmag] = 0

* VCM buffer
alter @vpv[acmag] = 1
ac dec 20 10 1g
let tv = -v(vcm)/v(xv.g1)
alter @vpv[acmag] = 0
alter @ijv[acmag] = 1
ac dec 20 10 1g
let ti = i(vpv)/(1 - i(vpv))
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac vcm_fc_hz when tmag=1 fall=1
meas ac vcm_phase find tph at=vcm_fc_hz
meas ac vcm_a0_db find vdb(t) at=10
let vcm_pm_deg = 180 + vcm_phase

let pm = vector(4)
let pm[0] = ac2.gain_pm_deg
let pm[1] = ac4.inverter_pm_deg
let pm[2] = ac6.filter_pm_deg
let pm[3] = vcm_pm_deg
let min_phase_margin_deg = vecmin(pm)
echo gain_pm_deg = $&ac2.gain_pm_deg
echo inverter_pm_deg = $&ac4.inverter_pm_deg
echo filter_pm_deg = $&ac6.filter_pm_deg
echo vcm_pm_deg = $&vcm_pm_deg
echo min_phase_margin_deg = $&min_phase_margin_deg
.endc
.end
