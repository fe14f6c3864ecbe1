// Carrier phase, plate polarity and the demodulator's blanked windows
//
// The phase counts ticks within one carrier period. PLATE1 is high for the first half, DN opens and
// closes at fixed times after PLATE1 rises and DP after it falls. Each window's weight is the part
// of the current tick for which it is open, so a window edge between two ticks keeps its duty.
// A window may run past the end of the period and then continues at its start, which is how
// swapped DP and DN gates show up in the parameter file.

module hacro_model_clock
  import hacro_model_pkg::*;
(
  input  logic    clk,
  input  logic    load,
  input  params_t p,
  input  int      ticks_per_period,
  output logic    plate_high,
  output logic    period_end,
  output real     dp_weight,
  output real     dn_weight,
  output logic    dp_closing,
  output logic    dn_closing
);

  int  phase = 0;
  real tick_s;
  real half_s;
  real tick_start_s;
  real next_start_s;

  function automatic real open_part(real start_s, real open_s, real close_s);
    real from_s, to_s;
    from_s = start_s > open_s ? start_s : open_s;
    to_s = start_s + tick_s < close_s ? start_s + tick_s : close_s;
    return to_s > from_s ? (to_s - from_s) / tick_s : 0.0;
  endfunction

  function automatic real dn_part(real start_s);
    return open_part(start_s, p.dn_open_s, p.dn_close_s)
           + open_part(start_s, p.dn_open_s - p.carrier_period_s, p.dn_close_s - p.carrier_period_s);
  endfunction

  function automatic real dp_part(real start_s);
    return open_part(start_s, half_s + p.dp_open_s, half_s + p.dp_close_s)
           + open_part(start_s, half_s + p.dp_open_s - p.carrier_period_s,
                       half_s + p.dp_close_s - p.carrier_period_s);
  endfunction

  always_ff @(posedge load) begin
    tick_s <= p.carrier_period_s / ticks_per_period;
    half_s <= 0.5 * p.carrier_period_s;
  end

  always_comb begin
    tick_start_s = phase * tick_s;
    plate_high = phase < ticks_per_period / 2;
    period_end = phase == ticks_per_period - 1;
    next_start_s = period_end ? 0.0 : (phase + 1) * tick_s;
    dn_weight = dn_part(tick_start_s);
    dp_weight = dp_part(tick_start_s);

    // A window closes in the last tick in which it conducts. A sliver of a tick left over by
    // rounding does not count, because the plates have switched by then.
    dn_closing = dn_weight > 1e-9 && dn_part(next_start_s) <= 1e-9;
    dp_closing = dp_weight > 1e-9 && dp_part(next_start_s) <= 1e-9;
  end

  always_ff @(posedge clk)
    phase <= period_end ? 0 : phase + 1;

endmodule
