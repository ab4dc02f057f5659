`timescale 1ns / 1ps

module pop_slew_model #(
  // drawn capacitors and the parasitic at each virtual ground
  parameter real sampling_capacitance = 1.0e-12,
  parameter real integrating_capacitance = 2.0e-12,
  parameter real parasitic_capacitance = 0.3e-12,

  // amplifier gain at the five output levels of the gain bench
  parameter real gain_minus_1v2 = 3000.0,
  parameter real gain_minus_0v6 = 6000.0,
  parameter real gain_zero = 6500.0,
  parameter real gain_plus_0v6 = 6000.0,
  parameter real gain_plus_1v2 = 3000.0,

  // static errors, referred to the differential input, and the output's
  // own move when phase 2 ends, as a fraction of the output
  parameter real gain_error = 0.0,
  parameter real input_offset = 0.0,
  parameter real hold_shift = 0.0,

  // settling of phase 2, times in seconds and slew rates in V/s
  parameter real delay = 1.5e-9,
  parameter real tail_time_constant = 2.5e-9,
  parameter real slew_rate_up = 230.0e6,
  parameter real slew_rate_down = 250.0e6,

  // output common mode
  parameter real common_mode_voltage = 1.5,
  parameter real common_mode_error = 0.0
) (
  input logic phi1,
  input logic phi2,
  input logic rst,
  input real vin,
  output real v,
  output real c
);

  localparam real level_step = 0.6;

  real sampled = 0.0;
  real phase2_start = 0.0;
  real held = 0.0;

  initial begin
    v = 0.0;
    c = common_mode_voltage + common_mode_error;
  end

  // gain curve, linear in between the gain bench's levels and held beyond them
  function automatic real gain(input real level);
    real points [0:4];
    real position;
    int index;
    points[0] = gain_minus_1v2;
    points[1] = gain_minus_0v6;
    points[2] = gain_zero;
    points[3] = gain_plus_0v6;
    points[4] = gain_plus_1v2;
    position = level / level_step + 2.0;
    if (position <= 0.0) return points[0];
    if (position >= 4.0) return points[4];
    index = $rtoi(position);
    if (index > 3) index = 3;
    return points[index] + (points[index + 1] - points[index]) * (position - index);
  endfunction

  // bottom plate opens at the end of phase 1
  always @(negedge phi1) sampled = vin;

  always @(posedge phi2) phase2_start = $realtime;

  always @(posedge rst) begin
    v = 0.0;
    held = 0.0;
  end

  // charge transfer of one phase 2
  always @(negedge phi2) begin
    real amplifier_gain, loading, alpha, g, target, error, slew_rate;
    real linear_range, slewing, residual, settling, width;
    if (rst) begin
      v = 0.0;
      held = 0.0;
    end else begin
      amplifier_gain = gain(held);
      loading = 1.0 / (amplifier_gain * integrating_capacitance);
      alpha = (1.0 + (integrating_capacitance + parasitic_capacitance) * loading)
            / (1.0 + (integrating_capacitance + sampling_capacitance + parasitic_capacitance) * loading);
      g = sampling_capacitance / integrating_capacitance * (1.0 + gain_error)
        / (1.0 + (integrating_capacitance + sampling_capacitance + parasitic_capacitance) * loading);
      target = alpha * held + g * (sampled + input_offset);

      // slewing beyond the linear range, then the exponential tail
      width = ($realtime - phase2_start) * 1.0e-9;
      error = target - held;
      slew_rate = error >= 0.0 ? slew_rate_up : slew_rate_down;
      linear_range = slew_rate * tail_time_constant;
      slewing = 0.0;
      residual = error;
      if (error > linear_range || error < -linear_range) begin
        slewing = ((error >= 0.0 ? error : -error) - linear_range) / slew_rate;
        residual = error >= 0.0 ? linear_range : -linear_range;
      end
      settling = width - delay - slewing;
      if (settling >= 0.0)
        v = target - residual * $exp(-settling / tail_time_constant);
      else
        v = held + (error >= 0.0 ? 1.0 : -1.0) * slew_rate * (width > delay ? width - delay : 0.0);

      // Phase 1 finishes the settling with Cs cut off, so it recovers the
      // share (Ci + Cp)/(Ci + Cs + Cp) of what phase 2 left; v keeps the
      // value at the end of phase 2, and the next transfer starts from held.
      held = (1.0 + hold_shift) * target + (v - target) * sampling_capacitance
           / (integrating_capacitance + sampling_capacitance + parasitic_capacitance);
    end
    c = common_mode_voltage + common_mode_error;
  end

endmodule
