// Gain stage: static transfer P(v), clipped, through its lag, with the front-end noise at its output

module hacro_model_gain
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  logic    load,
  input  params_t p,
  input  real     tick_s,
  input  real     csa_v,
  input  real     noise_v,
  output real     gain_v
);

  real lag;
  real lag_mean;
  real static_v;
  real settled_end_v;
  real settled_last_v = 0.0;

  always_ff @(posedge load) begin
    lag <= lag_factor(tick_s, p.gain_tau_s);
    lag_mean <= lag_mean_factor(tick_s, p.gain_tau_s);
  end

  always_comb begin
    static_v = clip(p.gain_offset_v + p.gain_g1 * csa_v + p.gain_g2_per_v * csa_v * csa_v
                    + p.gain_g3_per_v2 * csa_v * csa_v * csa_v,
                    p.gain_low_v, p.gain_high_v);
    settled_end_v = settled_last_v + lag * (static_v - settled_last_v);
    gain_v = static_v + (settled_last_v - static_v) * lag_mean + noise_v;
  end

  always_ff @(posedge clk)
    settled_last_v <= settled_end_v;

endmodule
