`timescale 1ns / 1ps

module wake_seq_tb;

  localparam int WakeCycles = 10;
  localparam int LongestWake = 14;
  localparam int AmpCycles = 4;
  localparam int SyncStages = 2;
  localparam int Watched = SyncStages + LongestWake + 2;
  localparam real High = 47.5;
  localparam real Gap = 2.5;
  localparam real Period = 2.0 * (High + Gap);
  localparam real StepInput = 1.2;
  localparam real StepGain = 0.5;
  localparam real Tolerance = 1.0e-3;

  typedef enum int {
    Synchroniser,
    EnTiming,
    AmpEnTiming,
    WakeCount,
    WakeCountLongest,
    ReadyWithRst,
    ReadySettled,
    PdDuringCount,
    PdShortPulse,
    ClockStopped,
    CheckCount
  } check_t;

  string check_names[CheckCount];
  int checked[CheckCount];
  int missed[CheckCount];
  int failures;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic pd;
  real vin = 0.0;

  logic en, amp_en, rst, ready;
  logic longest_en, longest_amp_en, longest_rst, longest_ready;
  real v, c;

  wake_seq #(
      .WAKE_CYCLES(WakeCycles),
      .AMP_CYCLES (AmpCycles)
  ) dut (
      .phi1  (phi1),
      .pd    (pd),
      .en    (en),
      .amp_en(amp_en),
      .rst   (rst),
      .ready (ready)
  );

  wake_seq #(
      .WAKE_CYCLES(LongestWake),
      .AMP_CYCLES (AmpCycles)
  ) longest (
      .phi1  (phi1),
      .pd    (pd),
      .en    (longest_en),
      .amp_en(longest_amp_en),
      .rst   (longest_rst),
      .ready (longest_ready)
  );

  pop_slew_model integrator (
      .phi1(phi1),
      .phi2(phi2),
      .rst (rst),
      .vin (vin),
      .v   (v),
      .c   (c)
  );

  // two-phase clock, each cycle starting with the phi1 rise
  initial begin
    #(Gap);
    forever begin
      phi1 = 1'b1;
      #(High) phi1 = 1'b0;
      #(Gap) phi2 = 1'b1;
      #(High) phi2 = 1'b0;
      #(Gap);
    end
  end

  // bookkeeping
  task automatic expect_that(input check_t check, input bit condition, input string detail);
    checked[check]++;
    if (!condition) begin
      if (missed[check] < 3) $display("  %s: %s at %0.1f ns", check_names[check], detail, $realtime);
      missed[check]++;
    end
  endtask

  // a check made for one scenario also counts against that scenario
  check_t owner = CheckCount;

  task automatic expect_owned(input check_t check, input bit condition, input string detail);
    expect_that(check, condition, detail);
    if (owner != CheckCount && owner != check) expect_that(owner, condition, {check_names[check], ": ", detail});
  endtask

  // output changes: only at a phi1 rise while pd is low, or at the pd rise
  bit watching = 1'b0;
  realtime last_rise = -1.0;
  realtime last_pd_rise = -1.0;
  realtime ready_change = -1.0;
  realtime rst_change = -1.0;

  always @(posedge phi1) last_rise = $realtime;
  always @(posedge pd) last_pd_rise = $realtime;

  function automatic bit aligned();
    if ($realtime == last_pd_rise) return 1'b1;
    return pd === 1'b0 && $realtime == last_rise && phi1 === 1'b1 && phi2 === 1'b0;
  endfunction

  always @(en) if (watching) expect_owned(EnTiming, aligned(), "en changed away from a phi1 rise");
  always @(amp_en) if (watching) expect_owned(AmpEnTiming, aligned(), "amp_en changed away from a phi1 rise");

  always @(ready) begin
    ready_change = $realtime;
    if (watching) expect_owned(ReadyWithRst, aligned(), "READY changed outside phase 1");
  end

  always @(rst) begin
    rst_change = $realtime;
    if (watching) expect_owned(ReadyWithRst, aligned(), "rst changed outside phase 1");
  end

  // activity of the gated clock and the flops while pd is high
  int stopped_edges = 0;
  int stopped_changes = 0;

  always @(posedge dut.gated_clock) if (pd === 1'b1) stopped_edges++;

  always @(dut.release_meta or dut.release_sync or dut.count or dut.amp_en or dut.ready) begin
    if (watching && pd === 1'b1 && $realtime != last_pd_rise) stopped_changes++;
  end

  task automatic expect_reset_state(input check_t check);
    expect_owned(check, en === 1'b0 && amp_en === 1'b0 && ready === 1'b0 && rst === 1'b1,
                 $sformatf("outputs en %b amp_en %b READY %b rst %b with pd high", en, amp_en, ready, rst));
    expect_owned(check, dut.release_meta === 1'b0 && dut.release_sync === 1'b0 && dut.count === '0,
                 "synchroniser or count not cleared by pd");
  endtask

  // pd held high for whole cycles: no clock edge and no flop change inside
  task automatic hold_pd(input int cycles);
    int edges_before, changes_before;
    if (pd !== 1'b1) pd = 1'b1;
    #0.1;
    expect_reset_state(ClockStopped);
    edges_before = stopped_edges;
    changes_before = stopped_changes;
    repeat (cycles) @(posedge phi1);
    #(Period / 2.0);
    expect_that(ClockStopped, stopped_edges == edges_before,
                $sformatf("%0d gated clock rises with pd high", stopped_edges - edges_before));
    expect_that(ClockStopped, stopped_changes == changes_before,
                $sformatf("%0d flop changes with pd high", stopped_changes - changes_before));
    expect_that(ClockStopped, dut.gated_clock === 1'b0, "gated clock not held low");
  endtask

  // release pd at an offset after a phi1 rise (time in the cycle)
  task automatic release_at(input real offset);
    @(posedge phi1);
    #(offset) pd = 1'b0;
  endtask

  // model output against the ideal Cs/Ci step, as a share of the step
  real worst_step_error = 0.0;

  task automatic check_step(input real expected, input string what);
    real error;
    error = (v - expected) / (StepGain * StepInput);
    if (error < 0.0) error = -error;
    if (error > worst_step_error) worst_step_error = error;
    expect_owned(ReadySettled, error <= Tolerance, $sformatf("%s %.6f V, expected %.3f V", what, v, expected));
  endtask

  // each phi1 rise after the release, numbered from 1, sampled 1 ns later
  task automatic watch(input int rises);
    int ready_rise;
    ready_rise = 0;
    vin = StepInput;
    for (int rise = 1; rise <= rises; rise++) begin
      @(posedge phi1);
      #1;
      expect_owned(Synchroniser, dut.release_meta === 1'b1, "first stage not set at the first rise");
      expect_owned(Synchroniser, dut.release_sync === (rise >= SyncStages),
                   $sformatf("second stage %b at rise %0d", dut.release_sync, rise));
      expect_owned(EnTiming, en === (rise >= SyncStages), $sformatf("en %b at rise %0d", en, rise));
      expect_owned(AmpEnTiming, amp_en === (rise >= SyncStages + AmpCycles),
                   $sformatf("amp_en %b at rise %0d", amp_en, rise));
      expect_owned(WakeCount, ready === (rise >= SyncStages + WakeCycles),
                   $sformatf("READY %b at rise %0d", ready, rise));
      expect_owned(WakeCountLongest, longest_ready === (rise >= SyncStages + LongestWake),
                   $sformatf("READY %b at rise %0d with WAKE_CYCLES %0d", longest_ready, rise, LongestWake));
      expect_owned(WakeCountLongest, longest_amp_en === (rise >= SyncStages + AmpCycles),
                   $sformatf("amp_en %b at rise %0d with WAKE_CYCLES %0d", longest_amp_en, rise, LongestWake));
      expect_owned(ReadyWithRst, rst === ~ready && ready_change == rst_change,
                   $sformatf("READY %b rst %b, changed at %0.1f and %0.1f ns", ready, rst, ready_change, rst_change));

      // the model: held at 0 until READY, then one step each way
      if (ready === 1'b1 && ready_rise == 0) ready_rise = rise;
      if (ready !== 1'b1) begin
        expect_owned(ReadySettled, v == 0.0, $sformatf("model output %g V before READY", v));
      end else if (rise == ready_rise + 1) begin
        check_step(StepGain * StepInput, "first step after READY");
        vin = -StepInput;
      end else if (rise == ready_rise + 2) begin
        check_step(0.0, "step back");
        vin = 0.0;
      end
    end
  endtask

  // pd pulse shorter than a cycle, starting at an offset after a phi1 rise
  task automatic pulse_pd(input real offset, input real width);
    @(posedge phi1);
    #(offset) pd = 1'b1;
    #0.1;
    expect_reset_state(PdShortPulse);
    #(width - 0.1) pd = 1'b0;
  endtask

  initial begin
    check_names[Synchroniser] = "synchroniser";
    check_names[EnTiming] = "en_timing";
    check_names[AmpEnTiming] = "amp_en_timing";
    check_names[WakeCount] = "wake_count";
    check_names[WakeCountLongest] = "wake_count_longest";
    check_names[ReadyWithRst] = "ready_with_rst";
    check_names[ReadySettled] = "ready_settled";
    check_names[PdDuringCount] = "pd_during_count";
    check_names[PdShortPulse] = "pd_short_pulse";
    check_names[ClockStopped] = "clock_stopped";
    for (int index = 0; index < CheckCount; index++) begin
      checked[index] = 0;
      missed[index] = 0;
    end

    // pd asserted before the first clock edge
    #1 pd = 1'b1;
    watching = 1'b1;
    hold_pd(3);

    // release in phase 1, in phase 2 and 1 ns ahead of the phi1 rise
    release_at(10.0);
    watch(Watched);
    hold_pd(4);
    release_at(60.0);
    watch(Watched);
    hold_pd(2);
    release_at(Period - 1.0);
    watch(Watched);

    // pd asserted during the count, then a clean restart
    hold_pd(2);
    owner = PdDuringCount;
    release_at(10.0);
    watch(SyncStages + AmpCycles + 2);
    #(60.0 - 1.0) pd = 1'b1;
    #0.1;
    expect_reset_state(PdDuringCount);
    hold_pd(3);
    release_at(10.0);
    watch(Watched);
    owner = CheckCount;

    // short pd pulses: phase 2, phase 1, across a phi1 rise, during the count
    owner = PdShortPulse;
    pulse_pd(60.0, 30.0);
    watch(Watched);
    pulse_pd(10.0, 20.0);
    watch(Watched);
    pulse_pd(Period - 10.0, 20.0);
    watch(Watched);
    hold_pd(2);
    release_at(10.0);
    watch(SyncStages + 3);
    pulse_pd(60.0, 30.0);
    watch(Watched);
    owner = CheckCount;

    watching = 1'b0;
    failures = 0;
    for (int index = 0; index < CheckCount; index++) begin
      if (checked[index] == 0) begin
        $display("%s fail (not run)", check_names[index]);
        failures++;
      end else if (missed[index] > 0) begin
        $display("%s fail (%0d of %0d)", check_names[index], missed[index], checked[index]);
        failures++;
      end else begin
        $display("%s pass (%0d)", check_names[index], checked[index]);
      end
    end
    $display("model steps after READY within %.4f%% of %.1f V, common mode %.4f V", 100.0 * worst_step_error,
             StepGain * StepInput, c);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stuck scenario ends the run without a summary
  initial begin
    #200000;
    $fatal(1, "bench did not finish");
  end

endmodule
