// Output offset over mismatch: one seeded draw of sigma * N(0, 1) about the nominal offset that
// the blocks' own offsets give, or nothing while the random parts are off

module hacro_model_offset
  import hacro_model_pkg::*;
#(
  parameter longint unsigned SALT = 64'h3
)
(
  input  logic            load,
  input  params_t         p,
  input  logic            enable,
  input  longint unsigned seed,
  output real             offset_v
);

  always_ff @(posedge load) begin
    longint unsigned first, second;
    first = xorshift_next(splitmix64(seed ^ SALT));
    second = xorshift_next(first);
    offset_v <= enable ? p.offset_sigma_v * box_muller(uniform_from(first), uniform_from(second)) : 0.0;
  end

endmodule
