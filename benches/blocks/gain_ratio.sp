* gain_ratio: R2/R1 of hacro_gain in its own loop, for mismatch samples (signoff sim ... --samples N)
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
ibg vdd ibg 10u
vvcm vcm 0 {vdd/2}
vin in 0 {vdd/2+0.1}
xg vdd 0 ibg in vcm out hacro_gain

* The gate of the input pair draws no current, so R2 and R1 carry the same current and their ratio
* is read from the drops alone, whatever the amplifier's offset.
.control
op
let r2_over_r1 = (v(out) - v(xg.fb)) / (v(xg.fb) - v(vcm))
let gain = 1 + r2_over_r1
echo "r2_over_r1 = $&r2_over_r1"
echo "gain = $&gain"
.endc
.end
