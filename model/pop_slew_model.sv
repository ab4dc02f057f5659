`timescale 1ns / 1ps

// defaults: the model bench at tt, extracted OTA and CMFB
module pop_slew_model #(
  // drawn capacitors and the parasitic at each virtual ground
  parameter real sampling_capacitance = 1.0e-12,
  parameter real integrating_capacitance = 2.0e-12,
  parameter real parasitic_capacitance = 145.6e-15,

  // amplifier gain at the five output levels of the gain bench
  parameter real gain_minus_1v2 = 5816.2,
  parameter real gain_minus_0v6 = 6575.3,
  parameter real gain_zero = 6554.7,
  parameter real gain_plus_0v6 = 6534.3,
  parameter real gain_plus_1v2 = 5759.1,

  // static errors, referred to the differential input, and the output's
  // own move when phase 2 ends, as a fraction of the output
  parameter real gain_error = 145.3e-6,
  parameter real input_offset = -11.54e-6,
  parameter real hold_shift = 25.84e-6,

  // settling of phase 2, times in seconds and slew rates in V/s. The tail
  // starts after any slewing with tail_amplitude times the linear range
  // (slew rate times tail_time_constant); it is under 1 when the start of a
  // step settles faster than the tail.
  parameter real tail_amplitude = 0.5761,
  parameter real tail_time_constant = 1.930e-9,
  parameter real slew_rate_up = 236.4e6,
  parameter real slew_rate_down = 232.3e6,

  // output common mode
  parameter real common_mode_voltage = 1.5,
  parameter real common_mode_error = -14.67e-3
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
      settling = width - slewing;
      if (settling >= 0.0)
        v = target - tail_amplitude * residual * $exp(-settling / tail_time_constant);
      else
        v = held + (error >= 0.0 ? 1.0 : -1.0) * slew_rate * width;

      // Phase 1 finishes the settling with Cs cut off, so it recovers the
      // share (Ci + Cp)/(Ci + Cs + Cp) of what phase 2 left, and the output
      // moves by hold_shift of itself as the phases change. v keeps the
      // value at the end of phase 2; the next transfer starts from held.
      held = (1.0 + hold_shift) * target + (v - target) * sampling_capacitance
           / (integrating_capacitance + sampling_capacitance + parasitic_capacitance);
    end
    c = common_mode_voltage + common_mode_error;
  end

endmodule
