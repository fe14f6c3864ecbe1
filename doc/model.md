# Channel model

The channel model is a real-number SystemVerilog description of the readout chain in model/, one
module per block, built by Verilator into build/model/hacro_model (`make model`, Verilator 5.046 or
later). Every voltage is a deviation from VCM, so VCM is 0 V in the model. The model advances on a
fixed tick of one 160th of the carrier period (25 ns at 250 kHz), and every state update is a
discrete-time form of its block's equation. A first-order lag, for example, keeps its value at
the end of each tick, y += (1 - exp(-Ts/tau)) * (x - y), and hands on its mean over the tick. The
model takes its numbers from one parameter file, which the model bench writes for each corner from
the block runs in benches/model/. We use it for what is too long for ngspice: the 41-point
linearity sweep, the overload recovery and noise records of 100 s.

## Blocks

Within a tick the blocks are evaluated in signal order, and each block hands on its mean over the
tick, computed from the mean that the block before it handed on. The input of every lag is then
constant within the tick, so the lag's mean is exact, x + (y0 - x) tau/Ts (1 - exp(-Ts/tau)), and a
chain of lags keeps the delay sum(tau) of the continuous chain. An earlier form handed on each lag's
value at the end of the tick, which made every lag look a tick early and lost most of the settling
error that the windows see when they open at a plate edge. The price is that a tick much longer than
the lags spreads an edge over one more tick at each stage. At 20 ticks a period the three stages
reached into the windows, 2 ticks after the edge, and moved the sensitivity by -0.022% (design.txt)
and -0.050% (tt). At 40 ticks this fell to -0.0003% and -0.0013%, each against 160 ticks, and
going from 160 to 1600 ticks moves design.txt by 1.3e-7.

| Module | Block | Per tick |
|---|---|---|
| hacro_model_clock | carrier and windows | phase k = 0 ... N-1, PLATE1 high for k < N/2. The window weights wDP and wDN are the part of the tick for which each window is open, so a window edge between two ticks keeps its duty. |
| hacro_model_csa | sensor and CSA | s = +1 while PLATE1 is high and -1 while it is low. The charge is injected at the start of the tick, x0 = x - (s dC - s' dC'), the primed values being those of the tick before, and then leaks with csa_droop_tau_s, so the tick's mean is x0 tau/Ts (1 - exp(-Ts/tau)). The output follows csa_centre_v + c1 x + c2 x^2 + c3 x^3, clipped to [csa_low_v, csa_high_v], through csa_tau_s. |
| hacro_model_gain | gain stage | gain_offset_v + g1 v + g2 v^2 + g3 v^3 of the CSA output, clipped, through gain_tau_s. The front-end noise is added at its output. |
| hacro_model_demod | demodulator | The inverter is inv_offset_v + k1 v + k2 v^2 + k3 v^3 of the gain stage output, clipped, through inv_tau_s. The filter is driven by (wDP v_gain + wDN v_inv) / (wDP + wDN) with the weight wDP + wDN. In the tick in which a window closes, the output is left at v + kick(v), with v the passed level and kick(v) = demod_kick_v + demod_kick_k1 v + demod_kick_k2_per_v v^2 + demod_kick_k3_per_v2 v^3. |
| hacro_model_lpf | Sallen-Key | i1 = (wDP + wDN) (v_drive - x1) / (lpf_r1_ohm + switch_r_ohm), C1 d(x1 - OUT)/dt = i1 - (x1 - y)/R2, C2 dy/dt = (x1 - y)/R2, OUT = lpf_gain y + lpf_offset_v, clipped. One forward-Euler step per tick. For the rest of each tick the demodulator output floats at h, which decays towards x1 with demod_hold_tau_s and adds its charge tau_h / lpf_r1_ohm (h - x1) (1 - exp(-t/tau_h)) to i1. |
| hacro_model_noise | noise sources | white samples of variance S fs / 2, plus a sum of low-passed white sources for the 1/f part |
| hacro_model_offset | offset | offset_sigma_v N(0, 1), one seeded draw, added at OUT |
| hacro_model_channel | channel | wires the blocks. OUT = filter output + back-end noise + offset. |
| hacro_model_tb | testbench | reads and checks the files, drives the clock and writes the averaged OUT |

The sensor is in charge form. Only the change of s dC is injected, so a dC reached while the
carrier runs leaves the carrier centred, and the model starts centred, as settle mode leaves the
channel. For dC > 0, PLATE1 high gives x = -dC and pulls the CSA output down, the gain stage keeps
the sign, the inverter turns it positive and DN passes it, so OUT rises above VCM. With linear
blocks the settled output is

    OUT = c1 * g1 * lpf_gain * (tDP - k1 tDN) / (tDP + tDN) * dC

where tDP and tDN are the window lengths and the demodulator's kick is zero. For the design values
(c1 = U/Cf = 0.6 V / 500 fF, g1 = 2.9834, k1 = -1) this is 3.58008 mV/fF.

The kick is the charge that the closing switches leave on the demodulator output. The output node
(about 0.14 pF) then empties into the filter through R1 within the blanking, so each close adds
tau_h / R1 (v + kick(v) - x1) to the charge that the window brought through R1 + switch. The
filter settles where these balance, so the kick's slope raises the gain by about
tau_h demod_kick_k1 / t_window (0.25% at tt) and its cubic term lowers it again at full scale
(doc/notes/model-transfer-compression.md).

The model's nominal offset is what its blocks' own offsets, the kick's constant and square terms and
the filter's offset give. With the random parts on, one draw of offset_sigma_v N(0, 1) is added to it.
The mismatch runs' mean is not used, because it already holds the nominal offset of the transistors.

Because R1 only conducts inside the windows, it acts as R1 divided by the duty d. The testbench
refuses a file whose filter time constants (R1 + switch) C1, R2 C1 or R2 C2 are shorter than ten
ticks, where the explicit step would lose accuracy.

A window is measured from its own plate edge (DN from PLATE1 rising, DP from PLATE1 falling) and
may run past the end of the period. Swapped DP and DN gates therefore appear in the file as windows
that lie in the other half-period (DN from 2.4 to 4.0 us after PLATE1 rises), and OUT changes sign.

## Noise

Each noise source gives S(f) = white (1 + corner / f). The white part is a new Gaussian sample every
tick with variance white fs / 2. The 1/f part is a sum of first-order low-pass filtered white
sources with three poles per decade, stepped once per carrier period. With poles p_k spaced by a
ratio r, a level A_k = (2 ln r / pi) white corner / p_k for each source makes the sum
white corner / f between the first and the last pole. The poles run from 0.01 Hz to ten times the
corner, and at most to a twenty-fifth of the carrier frequency (10 kHz), so that the once-per-period
steps stay well resolved. Each pole starts from its stationary spread, so the record has no drift
at its start. The random numbers come from our own xorshift64* generator, seeded through splitmix64
from +seed and a salt per source, and Box-Muller turns each pair of uniforms into two Gaussian
samples.

The front-end source (fe_*) is added at the gain stage output, where the demodulator chops it. The
back-end source (be_*) is added at OUT. With +noise=0 both sources and the offset draw are off, so a
noise-free run does not depend on the seed.

## Parameters

One `name = value` per line, SI units, `#` starts a comment, blank lines allowed. Every key is
required. The model stops with $fatal, a message that names the line or the key, and a non-zero exit
on a missing or unreadable file, a line that does not parse, an unknown, repeated or missing key, a
value that is not a finite number, a non-positive time constant, R, C or carrier period, a negative noise density, corner or sigma, a window of zero or negative duty, one longer
than half a period or opening more than a period after its edge, and empty clipping limits.
scripts/model.py applies the same checks (`read_params`, raising `ModelError`).

| Key | Meaning | Block run that gives it (benches/model/) |
|---|---|---|
| carrier_period_s | carrier period | clock.sp, PLATE1 rising edges |
| dn_open_s, dn_close_s | DN window, from PLATE1's rising edge | clock.sp, DN edges at VDD/2 |
| dp_open_s, dp_close_s | DP window, from PLATE1's falling edge | clock.sp, DP edges at VDD/2 |
| csa_c1_v_per_ff, csa_c2_v_per_ff2, csa_c3_v_per_ff3 | CSA static transfer L(x) | csa.sp, settled half-periods against x |
| csa_centre_v | mean of the CSA output | csa.sp |
| csa_low_v, csa_high_v | CSA output limits | csa.sp, an overload level |
| csa_tau_s | CSA settling after each edge | csa.sp, fit of the edge response |
| csa_droop_tau_s | leak of the charge on Cf, about Rp Cf | csa.sp, slope inside a half-period |
| gain_g1, gain_g2_per_v, gain_g3_per_v2, gain_offset_v | gain stage static transfer P(v) | gain.sp, .dc about VCM |
| gain_low_v, gain_high_v | gain stage output limits | gain.sp, wider .dc |
| gain_tau_s | gain stage lag | gain.sp, AC with the demodulator load |
| inv_k1, inv_k2_per_v, inv_k3_per_v2, inv_offset_v | inverter static transfer | demod.sp, .dc |
| inv_low_v, inv_high_v, inv_tau_s | inverter limits and lag | demod.sp |
| switch_r_ohm | passing switch, in series with R1 | demod.sp |
| demod_hold_tau_s | decay of the floating demodulator output through R1 | blanking.sp, decay after each close |
| demod_kick_v, demod_kick_k1, demod_kick_k2_per_v, demod_kick_k3_per_v2 | step of the demodulator output at a close against the passed level | blanking.sp, charge given to the filter after each close |
| lpf_r1_ohm, lpf_r2_ohm, lpf_c1_f, lpf_c2_f | Sallen-Key components | lpf.sp, AC with two source resistances |
| lpf_gain, lpf_offset_v, lpf_low_v, lpf_high_v | filter buffer | lpf.sp, .dc |
| fe_white_v2_hz, fe_corner_hz | front-end noise at the gain stage output | noise.sp, at the carrier and at low frequency |
| be_white_v2_hz, be_corner_hz | demodulator and filter noise at OUT | noise.sp, at 1 Hz and 100 Hz |
| offset_sigma_v | OUT offset spread over mismatch | the offset bench of a recorded CI run, in model/offset_params.txt |

The same labels stand beside the fields of `params_t` in model/hacro_model_pkg.sv.

tests/cases/model/ holds hand-made files. design.txt carries the design values (U = 0.6 V,
Cf = 0.5 pF, G = 2.9834, 400 ns of blanking, RA, RB, CA and CB of hacro_lpf) with noise densities
chosen for about 1.2 aF. Nothing in it was measured on the block runs. ideal.txt has no droop,
lags far below a tick, linear blocks and no noise or offset. The others are faults for the tests.

## Running it

| Plusarg | Meaning | Default |
|---|---|---|
| +params=FILE | parameter file | required |
| +stimulus=FILE | dC breakpoints, "time_s dcf_ff" per line, linear in between, held after the last | required |
| +out=FILE | output, "time_s dcf_ff out_v" per block | required |
| +seed=N | seed of the noise and of the offset draw | 1 |
| +noise=0\|1 | noise sources and the offset draw on | 0 |
| +average=N | carrier periods per output line | 1 |
| +stop=SECONDS | length of the run | the last breakpoint |
| +ticks=N | ticks per carrier period, even | 160 |

Each output line holds the block's end time, the mean dC and the mean OUT against VCM over the
block. A tick costs about 0.2 us of CPU without noise and 0.35 us with it, so a settled point
(1.02 ms, 40,800 ticks) takes a few tens of milliseconds. Most of that is Verilator's scheduler,
which is why the clock falls after a zero delay instead of a timed one (a timed fall doubled the
cost). scripts/model.py wraps the binary:

| Function | What it does |
|---|---|
| `read_params(path)` | the file as a dict, with the model's checks |
| `run(params, stimulus, workdir, seed, noise, average_periods)` | one run, returning (time_s, dcf_ff, out_v) |
| `settled_outputs(params, points_ff, workdir)` | each point from dC = 0 by a 20 us ramp, held 1 ms, the mean OUT of the last 0.25 ms in whole periods, noise off |
| `sensitivity_mv_per_ff(points, outputs)` | slope between -200 and +200 fF |
| `nonlinearity_pct(points, outputs)` | largest deviation from the least-squares line, in % of the 0.72 V full scale |
| `stated_error(params)`, `expected_sensitivity_mv_per_ff(params)` | the error below, and the sensitivity that the equations give with it |

## Stated error

The settled sensitivity differs from c1 g1 lpf_gain (tDP - k1 tDN)/(tDP + tDN) for four reasons.
scripts/model.py computes each from the parameter file.

Droop. After an edge, x jumps by 2 dC and then decays with tau_d = csa_droop_tau_s. In the steady
state the value just after an edge is a = 2 dC / (1 + exp(-T/(2 tau_d))), about dC (1 + T/(4 tau_d)).
Over a window from o to c after its edge, x averages a (1 - (o + c)/(2 tau_d)). The relative error
is therefore (T/2 - o - c) / (2 tau_d). For 0.4 to 2 us and tau_d = 90 ms this is -2.2e-6.

Settling. Each edge is a step of twice the level through the chain of lags (CSA and gain stage for
DP, and the inverter as well for DN). If r(t) is the chain's unit-step residue,
r(t) = sum_i exp(-t/tau_i) prod_(j != i) tau_i / (tau_i - tau_j), the window reads low by
2 / (c - o) times the integral of r from o to c. For 15, 30 and 30 ns this is -1.2e-7 (DP) and
-1.8e-6 (DN). With windows that open at the plate edges the integral is the sum of the time
constants, so every lag costs 2 tau / (T/2). For three lags of 10 ns the model gives 3.490573
mV/fF against 3.490578 from this formula (-1.5e-6), and at a tick ten times finer design.txt moves
by 1.3e-7 (tests/test_model.py).

Kick. After each close the floating output hands the filter tau_h / R1 (v + kick(v) - x1), so the
filter settles where the windows' charge, t_w (v - x1) / (R1 + switch) for each window, and these
packets balance. To first order each window's gain is weighted by t_w / (R1 + switch) +
tau_h (1 + kick_k1) / R1 against t_w / (R1 + switch) + tau_h / R1. The square and cubic terms of
the kick are left out, because they belong to the nonlinearity. With kick_k1 = +0.09 and -0.09 and
44 ns on ideal.txt the model gives this within 9e-6 and 2e-6, and a constant kick of 10 mV gives
an offset 0.14% above the balance, because x ripples by each packet's 7 uV (tests/test_model.py).

Filter ringing. settled_outputs averages from 0.75 ms after the ramp. The filter's slowest decay
rate is sigma = zeta omega0, with omega0 = 1/sqrt(R1' R2 C1 C2), zeta = C2 (R1' + R2) omega0 / 2
and R1' = (R1 + switch) / d, so the ringing left is at most exp(-0.75 ms sigma) / sqrt(1 - zeta^2)
of the step. With the design values this bounds the error at 6.7e-5.

For design.txt the droop, settling and kick terms give 3.580069 mV/fF, within 6.7e-5 from ringing.
The model gives 3.580090 mV/fF (+5.8e-6 against that). For ideal.txt the first two terms vanish and
the model gives 3.580099 mV/fF (+5.3e-6 against 3.58008). Both files carry a zero kick. The tests hold both files to these bounds, so a factor
of 2 or a swapped sign fails by far. The stated error covers neither the c2, c3, g2, g3, k2 and k3
terms, which are the nonlinearity that the model is meant to show, nor the offsets.

## What the model leaves out

- The pseudo-resistor is a linear leak at every level, also in overload, where the real one
  conducts much harder.
- Settle mode is not modelled. A run starts centred, as settle mode leaves the channel, with every
  other state at zero.
- The demodulator switches' charge enters only at a window's close, as one kick that depends on
  the passed level alone. The kick was measured with the filter settled at the passed level, and the
  charge at a window's opening is left out, because the source restores the output node within
  nanoseconds.
- Each amplifier is a static polynomial, a clip and one lag. There is no slew limit, so overload
  recovery comes from the clips and the filter alone, and the filter buffer has no bandwidth of
  its own.
- The noise is stationary, with one front-end density chopped by the windows and one back-end
  density at OUT. The front-end 1/f part stops at ten times its corner and at most at 10 kHz, so
  its share at the carrier harmonics is left out (0.1% of the predicted input noise for design.txt
  and 2.5% for the tt file below).
- Temperature and supply enter only through the corner's parameter file.

## Records

Every figure below comes from the model. Two parameter files were run. design.txt is the hand-made
file of tests/cases/model/, so its figures describe the design values and not the block runs. tt is
model_params.txt of one model bench run at tt (`signoff sim signoff/hacro.toml model --corner tt
-j 1 --out build/records/model/run_tt`, transistors with the extracted CSA), copied to
build/records/model/params/tt.txt for the records. Its figures move whenever the bench writes the file again. Each record has its own
folder under build/records/model/.

### Linearity and overload

`make model-linearity PARAMS=FILE` runs 41 settled points over -200 to +200 fF, fits a line and
writes linearity_points.txt ("dcf_ff out_v") and linearity_deviation.txt, and prints the deviation
of every point. It then overloads the channel to +1000 fF and, in a second run, to -1000 fF, each
reached by a 20 us ramp with the carrier running and held 100 us, and goes back to +100 fF by
another 20 us ramp. The recovery time runs from the end of that ramp until the per-period mean of
OUT stays within 2% of the settled +100 fF output.

| Figure | design.txt | tt |
|---|---|---|
| sensitivity, -200 to +200 fF, mV/fF | 3.580090 | 3.562756 |
| best-fit slope, mV/fF | 3.580090 | 3.563626 |
| best-fit intercept, mV | 0.000 | 0.290 |
| nonlinearity, % FS | 9e-10 (linear transfers) | 0.0465 |
| small-signal sensitivity the equations give with the stated error, mV/fF | 3.580069 | 3.564975 |
| settled output at +100 fF, mV | 358.009 | 356.717 |
| recovery after +1000 fF, us | 364 | 368 |
| recovery after -1000 fF, us | 372 | 376 |
| CPU time of the record, s | 0.57 | 0.52 |

The tt file's nonlinearity is the kick's (doc/notes/model-transfer-compression.md). Its square
term bows the transfer and its cubic term compresses it, so the slope between the ends lies under
the small-signal one. The overload reaches 1.24 V (design.txt) and 1.31 V (tt) at OUT within the
100 us hold, and the output after recovery agrees with the settled +100 fF output within 3 uV. Because the
pseudo-resistor is linear in the model, this recovery is the clips and the filter alone.

### Noise

`make model-noise PARAMS=FILE SECONDS=100 PARTS=1` takes the sensitivity from a settled_outputs run
at -200 and +200 fF, then records 100 s at dC = 0 with noise on (seed 1), averages OUT over blocks
of 25 periods (100 us), drops the first 0.1 s, and writes the Welch density to noise_spectrum.txt
("f_hz density_v2_hz", segments of 2^16 blocks, 0.153 Hz). The rms from 1 to 100 Hz is referred to
the input with the model's own sensitivity. PARTS=1 repeats the record with each source alone. The
record runs on a tick of one 40th of the period (100 ns), which moved the sensitivity by -0.0003%
(design.txt) and -0.0013% (tt), and the record stops if that change exceeds 0.01%.

The prediction puts the same file's densities through the chopping formula of
scripts/noise_estimate.py. Read literally, S(f) = white (1 + corner / f) also puts front-end
flicker at the carrier harmonics, which the model leaves out. The tt file has a front-end corner of
84 kHz, so the table gives the prediction both with and without that flicker.

| Figure | design.txt | tt |
|---|---|---|
| OUT rms, 1 to 100 Hz, uV | 4.234 | 4.327 |
| input referred, model, aF | 1.183 | 1.214 |
| front-end source alone, model, aF | 0.684 | 0.480 |
| back-end source alone, model, aF | 0.959 | 1.112 |
| prediction without front-end flicker, aF | 1.217 | 1.222 |
| prediction, chopped part without flicker, aF | 0.695 | 0.486 |
| prediction, unchopped part, aF | 0.999 | 1.122 |
| prediction with front-end flicker at the harmonics, aF | 1.219 | 1.252 |
| CPU time of the 100 s record, s | 326 | 325 |

The chopped part reads 1.5% (design.txt) and 1.1% (tt) under the formula, and the back-end part
4.0% and 0.8% under it. The first model's records, on a tick of 200 ns and so with another random
sequence, read +0.3% and 0.0% for the chopped part and -1.9% and -1.2% for the back-end part, so
most of this is the scatter of a 100 s record, whose 1/f part sits mostly below 10 Hz. The cause has not been
separated further from the three-pole-per-decade 1/f synthesis.
