// Blanked synchronous demodulator
//
// DP passes the gain stage output and DN the inverter's. Both are open-circuit in the blanked
// parts of the period, so the demodulator hands the filter a drive voltage and the weight of the
// tick for which R1 conducts.

module hacro_model_demod
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  logic    load,
  input  params_t p,
  input  real     tick_s,
  input  real     gain_v,
  input  real     dp_weight,
  input  real     dn_weight,
  output real     inverter_v,
  output real     drive_v,
  output real     drive_weight
);

  real lag;
  real static_v;
  real inverter_last_v = 0.0;

  always_ff @(posedge load)
    lag <= lag_factor(tick_s, p.inv_tau_s);

  always_comb begin
    static_v = clip(p.inv_offset_v + p.inv_k1 * gain_v + p.inv_k2_per_v * gain_v * gain_v
                    + p.inv_k3_per_v2 * gain_v * gain_v * gain_v,
                    p.inv_low_v, p.inv_high_v);
    inverter_v = inverter_last_v + lag * (static_v - inverter_last_v);

    drive_weight = dp_weight + dn_weight;
    drive_v = drive_weight > 0.0 ? (dp_weight * gain_v + dn_weight * inverter_v) / drive_weight : 0.0;
  end

  always_ff @(posedge clk)
    inverter_last_v <= inverter_v;

endmodule
