* hacro_clockgen driving hacro_driver: phases, blanking windows and plate edges into 1.5 pF

.param vdd = 3.3
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
* CMOS bench driver: an ideal source that holds CLK exactly at a rail stalls the kit's MOS model
vclk clkgate 0 pulse({vdd} 0 1u 5n 5n {2u-5n} 4u)
xmp_clk clksrc clkgate vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clksrc clkgate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
rclk clksrc clk 200
vrefp refpsrc 0 {vdd/2+0.6}
rrefp refpsrc refp 10
vrefn refnsrc 0 {vdd/2-0.6}
rrefn refnsrc refn 10

xclk vdd 0 clk vdd ph1 ph2 dp dn settle hacro_clockgen
xdrv vdd 0 refp refn ph1 ph2 plate1 plate2 hacro_driver
cplate1 plate1 0 1.5p
cplate2 plate2 0 1.5p
cdp dp 0 50f
cdn dn 0 50f

.control
save v(plate1) v(plate2) v(dp) v(dn) v(ph1) v(ph2) i(vdd)
tran 0.2n 14u uic
let vm = vddc/2
let plo = vddc/2 - 0.6 + 0.12
let phi = vddc/2 + 0.6 - 0.12

* one carrier period after the start-up edges: PLATE1 rises near 9 us, falls near 11 us
meas tran p1r when v(plate1)=$&vm rise=1 td=8u
meas tran p1f when v(plate1)=$&vm fall=1 td=8u
meas tran p2f when v(plate2)=$&vm fall=1 td=8u
meas tran p2r when v(plate2)=$&vm rise=1 td=8u
meas tran dnr when v(dn)=$&vm rise=1 td=8u
meas tran dnf when v(dn)=$&vm fall=1 td=8u
meas tran dpr when v(dp)=$&vm rise=1 td=10u
meas tran dpf when v(dp)=$&vm fall=1 td=10u
meas tran p1r10 when v(plate1)=$&plo rise=1 td=8u
meas tran p1r90 when v(plate1)=$&phi rise=1 td=8u
meas tran p1f90 when v(plate1)=$&phi fall=1 td=8u
meas tran p1f10 when v(plate1)=$&plo fall=1 td=8u
meas tran p2r10 when v(plate2)=$&plo rise=1 td=8u
meas tran p2r90 when v(plate2)=$&phi rise=1 td=8u
meas tran p2f90 when v(plate2)=$&phi fall=1 td=8u
meas tran p2f10 when v(plate2)=$&plo fall=1 td=8u
meas tran idd avg i(vdd) from=9u to=13u

let blank_dn_ns = (dnr - p1r)*1e9
let blank_dp_ns = (dpr - p1f)*1e9
let blank_ns = blank_dn_ns
if blank_dp_ns > blank_dn_ns
  let blank_ns = blank_dp_ns
end
let dn_width_ns = (dnf - dnr)*1e9
let dp_width_ns = (dpf - dpr)*1e9
let skew_rise_ns = abs(p1r - p2f)*1e9
let skew_fall_ns = abs(p1f - p2r)*1e9
let skew_ns = skew_rise_ns
if skew_fall_ns > skew_rise_ns
  let skew_ns = skew_fall_ns
end
let plate1_rise_ns = (p1r90 - p1r10)*1e9
let plate1_fall_ns = (p1f10 - p1f90)*1e9
let plate2_rise_ns = (p2r90 - p2r10)*1e9
let plate2_fall_ns = (p2f10 - p2f90)*1e9
let dn_early_ns = (p1f - dnf)*1e9
let dp_early_ns = (p1r - dpf + 4u)*1e9
let dn_inside_plate1_high = 0
if dnr > p1r
  if dnf < p1f
    let dn_inside_plate1_high = 1
  end
end
let supply_ua = -idd*1e6
print blank_ns blank_dn_ns blank_dp_ns dn_width_ns dp_width_ns
print skew_ns skew_rise_ns skew_fall_ns
print plate1_rise_ns plate1_fall_ns plate2_rise_ns plate2_fall_ns
print dn_early_ns dp_early_ns dn_inside_plate1_high supply_ua
.endc
.end
