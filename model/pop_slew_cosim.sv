`timescale 1ns / 1ps

// ngspice d_cosim top: one input vector (clocks, reset, vin in uV) and one
// output vector (v in uV), both two's complement
module pop_slew_cosim (
  input logic phi1,
  input logic phi2,
  input logic rst,
  input logic signed [23:0] vin_uv,
  output logic signed [23:0] v_uv
);

  real vin, v, c;

  always @* vin = vin_uv * 1.0e-6;

  pop_slew_model model (.phi1, .phi2, .rst, .vin, .v, .c);

  // a bench's parameters, as defparam lines on model
`ifdef MODEL_PARAMETERS
  `include `MODEL_PARAMETERS
`endif

  always @* v_uv = $rtoi(v * 1.0e6 + (v >= 0.0 ? 0.5 : -0.5));

endmodule
