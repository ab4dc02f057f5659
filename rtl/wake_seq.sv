`timescale 1ns / 1ps

module wake_seq #(
    parameter int WAKE_CYCLES = 10,
    parameter int AMP_CYCLES  = 4
) (
    input  logic phi1,
    input  logic pd,
    output logic en,
    output logic amp_en,
    output logic rst,
    output logic ready
);

  localparam int CountBits = $clog2(WAKE_CYCLES + 1);

  logic run;
  logic gated_clock;
  logic release_meta;
  logic release_sync;
  logic [CountBits-1:0] count;

  // clock stopped while pd is high
  assign run = ~pd;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (phi1),
      .GATE(run)
  );

  // pd release synchroniser
  always_ff @(posedge gated_clock or posedge pd) begin
    if (pd) begin
      release_meta <= 1'b0;
      release_sync <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      release_sync <= release_meta;
    end
  end

  assign en = release_sync;

  // reset hold count; the amplifier is enabled once the bias has started,
  // because enabling it against unsettled bias lines can latch its outputs low
  always_ff @(posedge gated_clock or posedge pd) begin
    if (pd) begin
      count  <= '0;
      amp_en <= 1'b0;
      ready  <= 1'b0;
    end else if (release_sync && !ready) begin
      count <= count + 1'b1;
      if (count == CountBits'(AMP_CYCLES - 1)) amp_en <= 1'b1;
      ready <= (count == CountBits'(WAKE_CYCLES - 1));
    end
  end

  assign rst = ~ready;

endmodule
