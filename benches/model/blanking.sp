* blanking: step of hacro_demod's output when a window closes, and its decay into hacro_lpf while both switches are off

.csparam vdd_v = {vdd}
vdd vdd 0 {vdd}

* references and VCM as in the channel
vrefp refp_src 0 {vdd/2+0.6}
vrefn refn_src 0 {vdd/2-0.6}
rrefp refp_src refp 10
rrefn refn_src refn 10
crefp refp 0 1n
crefn refn 0 1n
ib_vcm vdd ib_vcm 10u
xvcm vdd 0 ib_vcm refp refn vcm vcmq 0 hacro_vcm
cw_vcm vcm 0 80f

* Carrier-shaped input about mid-supply, -level while PLATE1 is high (1 to 3 us in each period) and
* +level while it is low, with edges of about the CSA and gain stage's settling. DP passes the input
* and DN the inverted one, so both windows pass +level, as for dC > 0 in the channel.
.param level=0.5
vin in_src 0 pulse({vdd/2+level} {vdd/2-level} 1u 60n 60n 1.94u 4u)
rin in_src in 100
cw_in in 0 40f

* Gates with the clock generator's edges (0.3 ns from 10 to 90%): each window opens 394 ns after
* its plate edge and closes 0.3 ns before the next, as in the clock run at tt. DP passes at the
* start, so the operating point holds the filter at the level that it settles to, and the DP close
* at 1 us is already a settled one.
vdp dp 0 pulse({vdd} 0 0.9995u 0.4n 0.4n 2.3941u 4u)
vdn dn 0 pulse(0 {vdd} 1.3942u 0.4n 0.4n 1.6049u 4u)
ib_demod vdd ib_demod 10u
xdemod vdd 0 ib_demod in vcm dp dn demo hacro_demod
cw_demo demo 0 40f
ib_lpf vdd ib_lpf 10u
xlpf vdd 0 ib_lpf demo out hacro_lpf
cload out 0 10p

* the DP close at 1 us and the DN close at 3 us, each until the other window opens
.tran 1n 3.5u 0 2n
.control
echo "vdd_v = $&vdd_v"
save v(demo) v(xlpf.x) v(dp) v(dn) v(vcm)
set wr_singlescale
set wr_vecnames
foreach level -0.75 -0.5 -0.25 0 0.25 0.5 0.75
  alterparam level = $level
  reset
  run
  wrdata blanking_$level v(demo) v(xlpf.x) v(dp) v(dn) v(vcm)
  destroy
end
.endc
.end
