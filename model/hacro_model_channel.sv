// Channel: clock, sensor and CSA, gain stage, demodulator and filter, with noise and offset at
// the gain stage output and at OUT. Every voltage is a deviation from VCM.

module hacro_model_channel
  import hacro_model_pkg::*;
(
  input  logic            clk,
  input  logic            load,
  input  params_t         p,
  input  int              ticks_per_period,
  input  longint unsigned seed,
  input  logic            noise_on,
  input  real             dcf_ff,
  output logic            period_end,
  output real             out_v
);

  real  tick_s;
  logic plate_high;
  real  dp_weight;
  real  dn_weight;
  logic dp_closing;
  logic dn_closing;
  logic closing;
  real  hold_v;
  real  charge_ff;
  real  csa_v;
  real  front_noise_v;
  real  gain_v;
  real  inverter_v;
  real  drive_v;
  real  drive_weight;
  real  lpf_v;
  real  back_noise_v;
  real  offset_v;

  assign tick_s = p.carrier_period_s / ticks_per_period;

  hacro_model_clock clock (
    .clk, .load, .p, .ticks_per_period, .plate_high, .period_end, .dp_weight, .dn_weight,
    .dp_closing, .dn_closing
  );

  hacro_model_csa csa (
    .clk, .load, .p, .tick_s, .plate_high, .dcf_ff, .charge_ff, .csa_v
  );

  hacro_model_noise #(.SALT(64'h1)) front_noise (
    .clk, .load, .enable(noise_on), .seed, .white_v2_hz(p.fe_white_v2_hz), .corner_hz(p.fe_corner_hz),
    .tick_s, .period_s(p.carrier_period_s), .period_end, .noise_v(front_noise_v)
  );

  hacro_model_gain gain (
    .clk, .load, .p, .tick_s, .csa_v, .noise_v(front_noise_v), .gain_v
  );

  hacro_model_demod demod (
    .clk, .load, .p, .tick_s, .gain_v, .dp_weight, .dn_weight, .dp_closing, .dn_closing, .inverter_v,
    .drive_v, .drive_weight, .closing, .hold_v
  );

  hacro_model_lpf lpf (
    .clk, .p, .tick_s, .drive_v, .drive_weight, .closing, .hold_v, .lpf_v
  );

  hacro_model_noise #(.SALT(64'h2)) back_noise (
    .clk, .load, .enable(noise_on), .seed, .white_v2_hz(p.be_white_v2_hz), .corner_hz(p.be_corner_hz),
    .tick_s, .period_s(p.carrier_period_s), .period_end, .noise_v(back_noise_v)
  );

  hacro_model_offset #(.SALT(64'h3)) offset (
    .load, .p, .enable(noise_on), .seed, .offset_v
  );

  assign out_v = lpf_v + back_noise_v + offset_v;

endmodule
