// Blanked synchronous demodulator
//
// DP passes the gain stage output and DN the inverter's. Both are open-circuit in the blanked
// parts of the period, so the demodulator hands the filter a drive voltage and the weight of the
// tick for which R1 conducts. When a window closes, the switches' channel charge steps the output
// by kick(v) from the passed level v, and the filter then draws that node's charge through R1.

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
  input  logic    dp_closing,
  input  logic    dn_closing,
  output real     inverter_v,
  output real     drive_v,
  output real     drive_weight,
  output logic    closing,
  output real     hold_v
);

  real lag;
  real lag_mean;
  real static_v;
  real inverter_end_v;
  real inverter_last_v = 0.0;
  real passed_v;

  always_ff @(posedge load) begin
    lag <= lag_factor(tick_s, p.inv_tau_s);
    lag_mean <= lag_mean_factor(tick_s, p.inv_tau_s);
  end

  always_comb begin
    static_v = clip(p.inv_offset_v + p.inv_k1 * gain_v + p.inv_k2_per_v * gain_v * gain_v
                    + p.inv_k3_per_v2 * gain_v * gain_v * gain_v,
                    p.inv_low_v, p.inv_high_v);
    inverter_end_v = inverter_last_v + lag * (static_v - inverter_last_v);
    inverter_v = static_v + (inverter_last_v - static_v) * lag_mean;

    drive_weight = dp_weight + dn_weight;
    drive_v = drive_weight > 0.0 ? (dp_weight * gain_v + dn_weight * inverter_v) / drive_weight : 0.0;

    // output level left behind by a closing window
    closing = dp_closing || dn_closing;
    passed_v = dp_closing ? gain_v : inverter_v;
    hold_v = passed_v + p.demod_kick_v + p.demod_kick_k1 * passed_v
             + p.demod_kick_k2_per_v * passed_v * passed_v
             + p.demod_kick_k3_per_v2 * passed_v * passed_v * passed_v;
  end

  always_ff @(posedge clk)
    inverter_last_v <= inverter_end_v;

endmodule
