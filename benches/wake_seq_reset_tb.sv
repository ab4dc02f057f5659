`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam int Cases = 3;
  localparam int Outputs = 4;

  // phi1 running, stopped low and stopped high
  logic running = 1'b0;
  logic [Cases-1:0] phi1;
  logic pd;
  logic [Cases-1:0] en, amp_en, rst, ready;

  assign phi1 = {1'b1, 1'b0, running};

  for (genvar index = 0; index < Cases; index++) begin : cases
    wake_seq dut (
        .phi1  (phi1[index]),
        .pd    (pd),
        .en    (en[index]),
        .amp_en(amp_en[index]),
        .rst   (rst[index]),
        .ready (ready[index])
    );
  end

  initial begin
    #2.5;
    forever begin
      running = 1'b1;
      #47.5 running = 1'b0;
      #52.5;
    end
  end

  // flop bits of one case that hold a 0 or 1; synthesis merges release_sync
  // into en and splits the count
`ifdef NETLIST
  `define FLOPS(dut) {dut.release_meta, dut.en, dut.amp_en, dut.ready, dut.count_3, dut.count_2, dut.count_1, dut.count_0}
`else
  `define FLOPS(dut) {dut.release_meta, dut.release_sync, dut.amp_en, dut.ready, dut.count}
`endif

  function automatic int known_flops(input int index);
    logic [7:0] state;
    case (index)
      0: state = `FLOPS(cases[0].dut);
      1: state = `FLOPS(cases[1].dut);
      default: state = `FLOPS(cases[2].dut);
    endcase
    known_flops = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (state[bit_index] === 1'b0 || state[bit_index] === 1'b1) known_flops++;
    end
  endfunction

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  bit [Outputs-1:0] unknown[Cases];
  int unknown_outputs;

  task automatic sample();
    for (int index = 0; index < Cases; index++) begin
      if (!known(en[index])) unknown[index][0] = 1'b1;
      if (!known(amp_en[index])) unknown[index][1] = 1'b1;
      if (!known(rst[index])) unknown[index][2] = 1'b1;
      if (!known(ready[index])) unknown[index][3] = 1'b1;
    end
  endtask

  string clock_names[Cases];

  initial begin
    clock_names[0] = "running";
    clock_names[1] = "low";
    clock_names[2] = "high";
    for (int index = 0; index < Cases; index++) unknown[index] = '0;

    // the test means nothing unless every flop starts unknown
    #1;
    for (int index = 0; index < Cases; index++) begin
      if (known_flops(index) != 0) $fatal(1, "case %0d starts with %0d known flop bits", index, known_flops(index));
    end

    // pd unknown for two cycles, then asserted in phase 1. It must rise from
    // unknown, not start high, because the RTL's reset acts on the pd edge.
    #210 pd = 1'b1;
    #1 sample();
    repeat (10) begin
      #25 sample();
    end

    unknown_outputs = 0;
    for (int index = 0; index < Cases; index++) begin
      $display("phi1 %0s: en %b amp_en %b rst %b READY %b", clock_names[index], en[index], amp_en[index], rst[index], ready[index]);
      for (int output_index = 0; output_index < Outputs; output_index++) begin
        if (unknown[index][output_index]) unknown_outputs++;
      end
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
