* noise: front-end density at the gain stage output (carrier harmonics and low frequency) and back-end density at OUT, from .noise

* This is the circuit of the noise bench (benches/noise.sp) without its transient, because the model
* bench takes the windows from its clock run.
* The normal-mode pseudo-resistor carries femtoamperes, so the operating point needs a small gmin.
* Newton takes 837 iterations from the guess at tt. With the planted gain fault it needed more than
* the noise bench's 1000 and fell into gmin stepping, which failed, so the limit is 5000 here.
.option gmin=1e-15 itl1=5000
.if (vdd == 3.0)
.include ../noise_nodeset_ss_cold.inc
.elseif (vdd == 3.6)
.include ../noise_nodeset_ff_hot.inc
.else
.include ../noise_nodeset_tt.inc
.endif
.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* references and bias
vrefp refp 0 {vdd/2+0.6}
vrefn refn 0 {vdd/2-0.6}
xbias vdd 0 ib_csa ib_gain ib_demod ib_lpf ib_vcm biasok hacro_bias
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm

* chopped path, held in one carrier phase: PLATE1 at the driver's top rail, which carries the ac drive
vrefp_drive refp_drive_src 0 dc {vdd/2+0.6} ac 1
rrefp_drive refp_drive_src refp_drive 10
rrefn_drive refn refn_drive 10
vph1 ph1 0 1m
vph2 ph2 0 {vdd-1m}
xdriver vdd 0 refp_drive refn_drive ph1 ph2 plate1 plate2 hacro_driver
csensor1 plate1 mass 0.5p
csensor2 plate2 mass 0.5p
csensor_p mass 0 2p
vsettle settle 0 0
xcsa vdd 0 ib_csa mass vcmq settle csao hacro_csa
xgain vdd 0 ib_gain csao vcm gaino hacro_gain
ibload vdd ib_load 10u
xload vdd 0 ib_load gaino vcm ph1 ph1 load_out hacro_demod
cw_gaino gaino 0 40f

* unchopped path: the demodulator in its DN state with its input at VCM, and the filter
vdp dp_static 0 0
vdn dn_static 0 {vdd}
xdemod vdd 0 ib_demod vcm vcm dp_static dn_static demo hacro_demod
xlpf vdd 0 ib_lpf demo out hacro_lpf
cw_demo demo 0 40f
cload out 0 10p

* The clock generator stays as in the noise bench, unpowered at the operating point, so that its
* operating-point guess still fits.
vdd_clock vdd_clock 0 pwl(0 0 2u {vdd})
bclk_drive clk_drive 0 v = v(vdd_clock)*v(clk_norm)
vclk_norm clk_norm 0 pulse(1 0 2.1u 5n 5n 1.995u 4u)
xmp_clk clk_src clk_drive vdd_clock vdd_clock sg13_hv_pmos w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_clk clk_src clk_drive 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
rclk clk_src clk 200
xclockgen vdd_clock 0 clk vdd_clock ph1_clock ph2_clock dp dn settle_clock hacro_clockgen
cw_dp dp 0 60f
cw_dn dn 0 60f
cw_ph1 ph1_clock 0 40f
cw_ph2 ph2_clock 0 40f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "vdd_v = $&vdd_v"
op
let off_centre = abs(v(csao) - vdd_v/2) + abs(v(gaino) - vdd_v/2) + abs(v(out) - vdd_v/2)
if off_centre > 0.3
  echo "noise: operating point off centre by $&off_centre V"
  quit 1
end

noise v(gaino,vcm) vrefp_drive lin 32 250k 8meg
setplot previous
wrdata noise_carrier.txt onoise_spectrum

noise v(gaino,vcm) vrefp_drive dec 10 1 1k
setplot previous
wrdata noise_front_low.txt onoise_spectrum

noise v(out,vcm) vrefp_drive dec 10 1 100
setplot previous
wrdata noise_band.txt onoise_spectrum
.endc
.end
