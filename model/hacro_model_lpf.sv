// Sallen-Key low-pass behind the demodulator
//
// R1 (with the switch in series) conducts only for the drive weight of each tick, so on average it
// acts as R1 divided by the duty. C1 runs from x to OUT and C2 from y to ground, and the buffer
// gives OUT = gain * y + offset within its limits. The two capacitor voltages are the state, and
// each tick is one forward-Euler step, which the testbench keeps below a tenth of every time
// constant.

module hacro_model_lpf
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  params_t p,
  input  real     tick_s,
  input  real     drive_v,
  input  real     drive_weight,
  output real     lpf_v
);

  real c1_last_v = 0.0;  // x - OUT
  real c2_last_v = 0.0;  // y
  real out_last_v;
  real x_v;
  real r1_amp;
  real r2_amp;
  real c1_v;
  real c2_v;

  always_comb begin
    out_last_v = clip(p.lpf_gain * c2_last_v + p.lpf_offset_v, p.lpf_low_v, p.lpf_high_v);
    x_v = c1_last_v + out_last_v;
    r1_amp = drive_weight * (drive_v - x_v) / (p.lpf_r1_ohm + p.switch_r_ohm);
    r2_amp = (x_v - c2_last_v) / p.lpf_r2_ohm;
    c1_v = c1_last_v + tick_s * (r1_amp - r2_amp) / p.lpf_c1_f;
    c2_v = c2_last_v + tick_s * r2_amp / p.lpf_c2_f;
    lpf_v = clip(p.lpf_gain * c2_v + p.lpf_offset_v, p.lpf_low_v, p.lpf_high_v);
  end

  always_ff @(posedge clk) begin
    c1_last_v <= c1_v;
    c2_last_v <= c2_v;
  end

endmodule
