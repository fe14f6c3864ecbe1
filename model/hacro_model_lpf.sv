// Sallen-Key low-pass behind the demodulator
//
// R1 (with the switch in series) conducts only for the drive weight of each tick, so on average it
// acts as R1 divided by the duty. C1 runs from x to OUT and C2 from y to ground, and the buffer
// gives OUT = gain * y + offset within its limits. The two capacitor voltages are the state, and
// each tick is one forward-Euler step, which the testbench keeps below a tenth of every time
// constant.
//
// In the rest of the tick the demodulator output floats. It starts from the level that a closing
// window leaves and decays towards x with demod_hold_tau_s, and the charge that it gives up
// flows through R1 into the filter, exactly for a constant x.

module hacro_model_lpf
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  params_t p,
  input  real     tick_s,
  input  real     drive_v,
  input  real     drive_weight,
  input  logic    closing,
  input  real     hold_v,
  output real     lpf_v
);

  real c1_last_v = 0.0;  // x - OUT
  real c2_last_v = 0.0;  // y
  real hold_last_v = 0.0;
  real out_last_v;
  real x_v;
  real float_part;
  real hold_start_v;
  real hold_end_v;
  real decay;
  real hold_charge_c;
  real r1_amp;
  real r2_amp;
  real c1_v;
  real c2_v;

  always_comb begin
    out_last_v = clip(p.lpf_gain * c2_last_v + p.lpf_offset_v, p.lpf_low_v, p.lpf_high_v);
    x_v = c1_last_v + out_last_v;

    // floating demodulator output
    float_part = drive_weight < 1.0 ? 1.0 - drive_weight : 0.0;
    hold_start_v = closing ? hold_v : hold_last_v;
    decay = float_part > 0.0 ? $exp(-float_part * tick_s / p.demod_hold_tau_s) : 1.0;
    hold_charge_c = p.demod_hold_tau_s / p.lpf_r1_ohm * (hold_start_v - x_v) * (1.0 - decay);
    hold_end_v = x_v + (hold_start_v - x_v) * decay;

    r1_amp = drive_weight * (drive_v - x_v) / (p.lpf_r1_ohm + p.switch_r_ohm) + hold_charge_c / tick_s;
    r2_amp = (x_v - c2_last_v) / p.lpf_r2_ohm;
    c1_v = c1_last_v + tick_s * (r1_amp - r2_amp) / p.lpf_c1_f;
    c2_v = c2_last_v + tick_s * r2_amp / p.lpf_c2_f;
    lpf_v = clip(p.lpf_gain * c2_v + p.lpf_offset_v, p.lpf_low_v, p.lpf_high_v);
  end

  always_ff @(posedge clk) begin
    c1_last_v <= c1_v;
    c2_last_v <= c2_v;
    hold_last_v <= hold_end_v;
  end

endmodule
