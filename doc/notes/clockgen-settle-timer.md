# Clock generator settle timer

The settle timer in `hacro_clockgen` counts charge packets. A small capacitor (Cpacket, 55 fF) is
filled to VDD while DP is open and then shared into a large one (Ccount, 4.55 pF) while DN is open.
Every carrier period moves the count node the same fraction of the way to VDD, so after n periods it
sits at

    V(n) = VDD * (1 - a^n),   a = Ccount / (Ccount + Cpacket)

An inverter with its threshold near VDD/2 watches the count node. When the node crosses it, SETTLE
falls, and a weak PMOS (MPhold) then pulls the count node to VDD so that the timer stays done. The
power-on reset `rst` (BIASOK or supply-good low) holds Ccount empty, so settle mode lasts from
power-up until both are up and then for the count. A brown-out that trips the supply-good detector
starts it again.

Both the packet and the threshold scale with VDD, and both capacitors are cap_cmim of the same
corner, so the count follows the capacitor ratio and the threshold as a fraction of VDD. With the
threshold at 0.47 VDD and the parasitics of the count node and the packet included, the ratio of 83
gives 51 periods at tt.

## Devices

| Device | Size (W/L, um) | What it does |
|---|---|---|
| MPcharge | 1/0.4 PMOS | fills Cpacket from VDD while dlyp is low (the DP window) |
| MNshare | 0.5/0.45 NMOS | shares Cpacket into Ccount while DN is high |
| MNclear | 1/0.45 NMOS | empties Ccount while rst is high |
| MPhold | 0.5/2 PMOS | holds the count node at VDD once SETTLE is low |
| MPdet, MNdet | 1.5/2, 0.5/2 | threshold inverter, countb |
| MPdone, MNdone | 2.5/0.4, 1/0.45 | done, keeps MPhold off until the trip |
| MPset, MNset | 5/0.4, 2/0.45 | SETTLE driver, unchanged |
| Cpacket | 6 x 6 cap_cmim | 55 fF |
| Ccount | 55 x 55 cap_cmim | 4.55 pF |

That is 10 MOS. The 7-bit ripple counter it replaces had 166 of the clock generator's 218, and the
kit's MOS models cost the same at every time point whether a device switches or not. The clock
generator now has 62 MOS and the channel 220 instead of 376.

MPcharge is driven by dlyp, the low-active enable of the DP window, because its gate needs a signal
that is low while DP is open. dlyp falls with DP and rises a few gate delays after DP falls, so the
charge and share windows keep the blanking time between them. In a development run of the same timer
at tt there were about 390 ns from DN falling to dlyp falling, and from dlyp rising to DN rising.
MNshare is small because half of its channel charge lands on the count node at every DN edge. The
two long-channel devices of the threshold inverter limit the crowbar current while the count node
climbs through the threshold over the last few periods. The SETTLE driver sits behind two inverters
so that MPhold gets no gate drive before the trip, which would shorten the count.

The rest of the clock generator is unchanged. The PH1, PH2, DP and DN paths, the supply-good
detector and the power-on reset carry the same devices. The timer adds the gate of MPcharge to dlyp
and the gate of MNshare to DN, a few femtofarads each.

## Length

Settle mode must leave the CSA's carrier centred on VCMQ. A static dC of +200 fF at power-up puts
the carrier U·dC/Cf = 0.24 V off centre, and the settle-mode pseudo-resistor of 11 to 17 MOhm (the
note "CSA: settle-mode resistance far off its target") pulls it back with a time constant R·Cf.
Getting from 0.24 V to 1 mV takes ln(240) = 5.5 time constants, which is 51 us or 13 periods with 17
MOhm and Cf at its wcs value of 0.55 pF.

We checked this with a short CSA deck that was not kept: hacro_csa alone with ideal plate pulses
through the sensor capacitors at dC = +200 fF, SETTLE held high, and the carrier centre read as the
mean of the CSA output at the end of both half-periods.

| Corner | Centre after 1 period | Final centre | Within 1 mV of the final centre after |
|---|---|---|---|
| tt | -154 mV | -51 mV | 45 periods |
| ss_cold | -156 mV | -77 mV | 36 periods |
| ff_hot | -158 mV | -39 mV | 42 periods |

The cell as it stands settles several times slower than R·Cf suggests, and it does not settle on
VCMQ. With dC = -200 fF the centre starts at +148 mV and ends below VCMQ as well, and with dC = 0 it
stays within 0.02 mV of VCMQ, so the offset comes from the full-scale carrier across the
pseudo-resistor and is a property of the CSA. No settle length mends it.

We set the length to about 50 periods, so that the CSA as it stands has settled at every corner
before SETTLE falls, with some margin at tt. That is longer than the 30 periods of the plan and
still fits the power-up budget: 20 us for the bias, about 205 us of settle mode and 0.5 ms for the
filter. Once the CSA settles as R·Cf predicts, the length can come down by shrinking Ccount. The
count is close to proportional to Ccount, so 42 x 42 um would give about 30 periods.

## Measured lengths

From `benches/blocks/settle_timer.sp` (schematic). The length is counted from the fall of `rst`, or
from the first CLK edge in the late-clock run.

| Run | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 us ramp | periods | 51.1 | 50.1 | 51.1 |
| 1 us ramp | us | 204.5 | 200.5 | 204.5 |
| 1 ms ramp | supply-good trip, V | 2.673 | 2.635 | 2.752 |
| 1 ms ramp | count starts at, us | 809.9 | 878.3 | 764.4 |
| 1 ms ramp | periods | 56.9 | 51.8 | 60.2 |
| 1 ms ramp | us | 227.5 | 207.2 | 241.0 |
| CLK 0.3 ms late | count node at the first edge, mV | 0.50 | -0.25 | 3.07 |
| CLK 0.3 ms late | periods | 51.1 | 49.1 | 51.1 |
| CLK 0.3 ms late | us | 204.4 | 196.5 | 204.4 |

With the 1 ms ramp the count starts when the supply-good detector trips, while VDD is still rising.
Packets taken early are smaller than the threshold that the inverter sets later, so the count runs
3% (ss_cold) to 18% (ff_hot) longer than with a settled supply. It is longest at ff_hot, where the
detector trips at 76% of the final supply. SETTLE stays within a millivolt of VDD until it falls and
within a millivolt of VSS afterwards in all three runs.

## In the channel

The channel benches start from the operating point with settle mode over, which the operating-point
files (make nodesets) take from records/clock_state.sp. That run now ends at 304.5 us. The channel's
operating point converged at once at all three corners, with SETTLE low and the CSA output within
0.2 mV of VCMQ. The clockgen bench gives the same blanking, DP and DN widths and plate edges as the
counter's version to within 5 ps at every corner, with DN inside PLATE1 high.

| Bench (schematic) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| supply | supply_ma | 1.8495 | 1.3254 | 2.5715 |
| supply | wall time, s | 27.3 | 35.0 | 31.3 |
| clockgen | blank_ns | 394.2 | 452.0 | 333.6 |
| clockgen | dn_width_ns, dp_width_ns | 1605, 1606 | 1547, 1548 | 1665, 1666 |

The supply row is judged at tt only. With the counter, the supply bench at tt gave the same 1.8495
mA in 50.5 s, run just before the 27.3 s above on the same shared machine (load average about 4 on 8
cores). Both took about 5,570 time points, so the CPU time per point fell from 9.1 to 4.9 ms, in
line with the MOS count.

## Stopped clock

A packet moves only while DN is open, so a clock that has not started delivers nothing and SETTLE
stays high. MNclear is twice as wide as MNshare, so while both are off its leakage holds the count
node near VSS against that of MNshare and MPhold. With CLK starting 0.3 ms after the supply, the
count node was at 3.1 mV at ff_hot and below 1 mV at tt and ss_cold when the first edge came,
against a threshold of about 1.6 V. A clock that stops during settle mode has not been simulated. By
the same argument the count should wait at its last value and go on when the clock returns.
