// Parameters, random numbers and helpers shared by the channel model's blocks

package hacro_model_pkg;

  // One field per key of the parameter file, in SI units and against VCM, with the block run
  // in benches/model/ that gives it
  typedef struct {
    real carrier_period_s;   // clock.sp, PLATE1 rising edges
    real dn_open_s;          // clock.sp, DN edges at VDD/2
    real dn_close_s;         // clock.sp, DN edges at VDD/2
    real dp_open_s;          // clock.sp, DP edges at VDD/2
    real dp_close_s;         // clock.sp, DP edges at VDD/2
    real csa_c1_v_per_ff;    // csa.sp, settled half-periods against x
    real csa_c2_v_per_ff2;   // csa.sp, settled half-periods against x
    real csa_c3_v_per_ff3;   // csa.sp, settled half-periods against x
    real csa_centre_v;       // csa.sp, mean output
    real csa_low_v;          // csa.sp, overload level
    real csa_high_v;         // csa.sp, overload level
    real csa_tau_s;          // csa.sp, edge response fit
    real csa_droop_tau_s;    // csa.sp, slope inside a half-period
    real gain_g1;            // gain.sp, .dc about VCM
    real gain_g2_per_v;      // gain.sp, .dc about VCM
    real gain_g3_per_v2;     // gain.sp, .dc about VCM
    real gain_offset_v;      // gain.sp, .dc about VCM
    real gain_low_v;         // gain.sp, wide .dc
    real gain_high_v;        // gain.sp, wide .dc
    real gain_tau_s;         // gain.sp, AC with the demodulator load
    real inv_k1;             // demod.sp, .dc
    real inv_k2_per_v;       // demod.sp, .dc
    real inv_k3_per_v2;      // demod.sp, .dc
    real inv_offset_v;       // demod.sp, .dc
    real inv_low_v;          // demod.sp, .dc
    real inv_high_v;         // demod.sp, .dc
    real inv_tau_s;          // demod.sp, AC
    real switch_r_ohm;       // demod.sp, passing switch
    real demod_hold_tau_s;   // blanking.sp, decay of the output through R1 after a close
    real demod_kick_v;       // blanking.sp, output step at a close against the passed level
    real demod_kick_k1;      // blanking.sp, output step at a close against the passed level
    real demod_kick_k2_per_v;    // blanking.sp, output step at a close against the passed level
    real demod_kick_k3_per_v2;   // blanking.sp, output step at a close against the passed level
    real lpf_r1_ohm;         // lpf.sp, AC with two source resistances
    real lpf_r2_ohm;         // lpf.sp, AC with two source resistances
    real lpf_c1_f;           // lpf.sp, AC with two source resistances
    real lpf_c2_f;           // lpf.sp, AC with two source resistances
    real lpf_gain;           // lpf.sp, .dc
    real lpf_offset_v;       // lpf.sp, .dc
    real lpf_low_v;          // lpf.sp, .dc
    real lpf_high_v;         // lpf.sp, .dc
    real fe_white_v2_hz;     // noise.sp, gain stage output at the carrier
    real fe_corner_hz;       // noise.sp, gain stage output at low frequency
    real be_white_v2_hz;     // noise.sp, OUT at 1 Hz and 100 Hz
    real be_corner_hz;       // noise.sp, OUT at 1 Hz and 100 Hz
    real offset_sigma_v;     // offset bench of a recorded CI run
  } params_t;

  function automatic real clip(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // A first-order lag keeps its value at the end of each tick, y += (1 - exp(-Ts/tau)) (x - y), and
  // hands on its mean over the tick, x + (y_start - x) tau/Ts (1 - exp(-Ts/tau)). The input holds
  // still within a tick, so a chain of lags keeps the delay sum(tau) of the continuous chain exactly.
  function automatic real lag_factor(real tick_s, real tau_s);
    return 1.0 - $exp(-tick_s / tau_s);
  endfunction

  // (1 - exp(-a)) / a, by its series where the difference would cancel
  function automatic real lag_mean_factor(real tick_s, real tau_s);
    real a;
    a = tick_s / tau_s;
    return a < 1e-3 ? 1.0 - a / 2.0 + a * a / 6.0 : (1.0 - $exp(-a)) / a;
  endfunction

  // Random numbers: splitmix64 spreads a seed, xorshift64* runs the sequence
  function automatic longint unsigned splitmix64(longint unsigned value);
    longint unsigned z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic longint unsigned xorshift_next(longint unsigned state);
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return state;
  endfunction

  // uniform in (0, 1], never zero, for the logarithm of Box-Muller
  function automatic real uniform_from(longint unsigned state);
    longint unsigned bits;
    bits = (state * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(bits) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real box_muller(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
