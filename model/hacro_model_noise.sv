// Gaussian noise of density S(f) = white * (1 + corner / f)
//
// The white part is a new sample every tick with variance white * fs / 2. The 1/f part is a sum of
// first-order low-passed white sources, three poles per decade from 0.01 Hz up to ten times the
// corner (at most a twenty-fifth of the carrier frequency), each stepped once per carrier period
// with a level that falls as 1/pole. The poles start from their stationary spread, so a record has
// no start-up drift.

module hacro_model_noise
  import hacro_model_pkg::*;
#(
  parameter longint unsigned SALT = 64'h1
)
(
  input  logic            clk,
  input  logic            load,
  input  logic            enable,
  input  longint unsigned seed,
  input  real             white_v2_hz,
  input  real             corner_hz,
  input  real             tick_s,
  input  real             period_s,
  input  logic            period_end,
  output real             noise_v
);

  localparam int MAX_POLES = 24;
  localparam real FIRST_POLE_HZ = 0.01;
  localparam real POLE_RATIO = 2.154434690031884;  // 10^(1/3)
  localparam real TWO_PI = 6.283185307179586;

  longint unsigned state;
  real spare_v;
  logic has_spare = 1'b0;
  logic started = 1'b0;
  real pole_v[MAX_POLES];
  real white_sigma_v;
  int  poles;
  real pole_lag[MAX_POLES];
  real pole_sigma_v[MAX_POLES];
  real pole_spread_v[MAX_POLES];

  // Box-Muller gives two independent samples, and the second is kept for the next call
  function automatic real gaussian(inout longint unsigned rng, inout real spare, inout logic spare_valid);
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare;
    end
    rng = xorshift_next(rng);
    radius = $sqrt(-2.0 * $ln(uniform_from(rng)));
    rng = xorshift_next(rng);
    angle = TWO_PI * uniform_from(rng);
    spare = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  // pole levels, from the integral of sum(A_k / (1 + (f / p_k)^2)) over log-spaced p_k
  always_ff @(posedge load) begin
    real top_hz, level, hz;
    white_sigma_v <= $sqrt(white_v2_hz / (2.0 * tick_s));
    top_hz = 10.0 * corner_hz;
    if (top_hz > 0.04 / period_s)
      top_hz = 0.04 / period_s;
    poles <= 0;
    for (int k = 0; k < MAX_POLES; k++) begin
      hz = FIRST_POLE_HZ * POLE_RATIO ** k;
      level = 2.0 * $ln(POLE_RATIO) / 3.141592653589793 * white_v2_hz * corner_hz / hz;
      pole_lag[k] <= 1.0 - $exp(-TWO_PI * hz * period_s);
      pole_sigma_v[k] <= $sqrt(level / (2.0 * period_s));
      pole_spread_v[k] <= $sqrt(level / (2.0 * period_s))
                          * $sqrt((1.0 - $exp(-TWO_PI * hz * period_s)) / (1.0 + $exp(-TWO_PI * hz * period_s)));
      if (hz <= top_hz * 1.0001)
        poles <= k + 1;
    end
  end

  // The pole states are written with blocking assignments because no other process reads them,
  // which spares Verilator a shadow copy of the array on every tick.
  always_ff @(posedge clk) begin
    longint unsigned rng;
    real spare, pink_v;
    logic spare_valid;
    if (enable) begin
      rng = started ? state : splitmix64(seed ^ SALT);
      spare = spare_v;
      spare_valid = started && has_spare;
      if (!started) begin
        for (int k = 0; k < poles; k++)
          pole_v[k] = pole_spread_v[k] * gaussian(rng, spare, spare_valid);
      end else if (period_end) begin
        for (int k = 0; k < poles; k++)
          pole_v[k] = pole_v[k] + pole_lag[k] * (pole_sigma_v[k] * gaussian(rng, spare, spare_valid) - pole_v[k]);
      end
      pink_v = 0.0;
      for (int k = 0; k < poles; k++)
        pink_v += pole_v[k];
      noise_v <= white_sigma_v * gaussian(rng, spare, spare_valid) + pink_v;
      state <= rng;
      spare_v <= spare;
      has_spare <= spare_valid;
      started <= 1'b1;
    end else begin
      noise_v <= 0.0;
    end
  end

endmodule
