// Sensor and charge amplifier in charge form
//
// The charge state x (fF) on Cf follows the charge that the plates inject, -dC while PLATE1 is high
// and +dC while it is low, and leaks through the pseudo-resistor. Only changes of dC * s are
// injected, so a dC reached with the carrier running leaves the carrier centred. The output is the
// static transfer L(x) about its centre, clipped, through the amplifier's settling lag.

module hacro_model_csa
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  logic    load,
  input  params_t p,
  input  real     tick_s,
  input  logic    plate_high,
  input  real     dcf_ff,
  output real     charge_ff,
  output real     csa_v
);

  real drive_ff;
  real drive_last_ff = 0.0;
  real charge_start_ff;
  real charge_end_ff;
  real charge_last_ff = 0.0;
  real csa_last_v = 0.0;
  real csa_end_v;
  real leak;
  real leak_mean;
  real lag;
  real lag_mean;
  real static_v;

  always_ff @(posedge load) begin
    leak <= $exp(-tick_s / p.csa_droop_tau_s);
    leak_mean <= lag_mean_factor(tick_s, p.csa_droop_tau_s);
    lag <= lag_factor(tick_s, p.csa_tau_s);
    lag_mean <= lag_mean_factor(tick_s, p.csa_tau_s);
  end

  always_comb begin
    // charge injected at the start of the tick, then the leak over the tick
    drive_ff = plate_high ? dcf_ff : -dcf_ff;
    charge_start_ff = charge_last_ff - (drive_ff - drive_last_ff);
    charge_ff = charge_start_ff * leak_mean;
    charge_end_ff = charge_start_ff * leak;

    // static transfer and settling
    static_v = clip(p.csa_centre_v + p.csa_c1_v_per_ff * charge_ff
                    + p.csa_c2_v_per_ff2 * charge_ff * charge_ff
                    + p.csa_c3_v_per_ff3 * charge_ff * charge_ff * charge_ff,
                    p.csa_low_v, p.csa_high_v);
    csa_v = static_v + (csa_last_v - static_v) * lag_mean;
    csa_end_v = csa_last_v + lag * (static_v - csa_last_v);
  end

  always_ff @(posedge clk) begin
    drive_last_ff <= drive_ff;
    charge_last_ff <= charge_end_ff;
    csa_last_v <= csa_end_v;
  end

endmodule
