`timescale 1ns / 1ps

module ctrl_tb;

  localparam int WAKE_EDGES = 18;
  localparam int PUMP_LEAD = 4;
  localparam int SYNC_EDGES = 2;
  localparam realtime HALF_PERIOD = 50;

  logic clk = 1'b0;
  logic pd = 1'bx;
  logic bias_ok = 1'bx;
  logic pg = 1'b0;
  logic ready, run, hold, ck_run;
  int failures = 0;
  int checks = 0;

  ctrl dut (
    .CLK(clk), .PD(pd), .BIAS_OK(bias_ok), .PG(pg),
    .READY(ready), .RUN(run), .HOLD(hold), .CK_RUN(ck_run)
  );

  always #(HALF_PERIOD) clk = ~clk;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic logic known();
    return (^{ready, run, hold, ck_run}) !== 1'bx;
  endfunction

  // edge counters and pulse widths
  int clock_edges = 0;
  int pump_pulses = 0;
  realtime pump_rise;

  always @(posedge clk) clock_edges++;

  always @(posedge ck_run) begin
    pump_pulses++;
    pump_rise = $realtime;
    check(pd === 1'b0 && bias_ok === 1'b1, "CK_RUN pulsed in PD or without the bias");
  end

  // every pump pulse is whole unless PD cuts it
  always @(negedge ck_run)
    if (!pd) check($realtime - pump_rise > HALF_PERIOD - 2,
                   $sformatf("CK_RUN pulse of %0.1f ns", $realtime - pump_rise));

  // outputs sampled clear of the clock edges once the supply is up
  always @(negedge clk) begin
    #10;
    if (bias_ok !== 1'bx) begin
      check(known(), $sformatf("an output is unknown: READY %b RUN %b HOLD %b CK_RUN %b",
                               ready, run, hold, ck_run));
      check(hold === ~run, "HOLD is not the complement of RUN");
      if (ready === 1'b1) check(run === 1'b1, "READY high without RUN");
    end
  end

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #5;
  endtask

  // counts rising edges from now until RUN; the pump's clock starts PUMP_LEAD clocks before RUN,
  // counting the clock that raises it
  task automatic expect_wake(input string label);
    int edges;
    int pulses;
    int first_pulse;
    edges = 0;
    pulses = pump_pulses;
    first_pulse = 0;
    while (run !== 1'b1 && edges < 3 * WAKE_EDGES) begin
      @(posedge clk);
      #5 edges++;
      if (first_pulse == 0 && pump_pulses > pulses) first_pulse = edges;
    end
    check(edges == WAKE_EDGES, $sformatf("%s: RUN rose on clock %0d, expected %0d",
                                         label, edges, WAKE_EDGES));
    check(hold === 1'b0, $sformatf("%s: HOLD high with RUN", label));
    check(first_pulse == WAKE_EDGES - PUMP_LEAD + 1,
          $sformatf("%s: first CK_RUN pulse on clock %0d, expected %0d", label, first_pulse,
                    WAKE_EDGES - PUMP_LEAD + 1));
    check(pump_pulses - pulses == PUMP_LEAD,
          $sformatf("%s: %0d CK_RUN pulses up to RUN, expected %0d", label, pump_pulses - pulses, PUMP_LEAD));
    check(ck_run === 1'b1, $sformatf("%s: CK_RUN low in the clock's high phase at RUN", label));
  endtask

  // held in reset: RUN, READY and CK_RUN low, HOLD high
  task automatic expect_reset(input string label);
    check(known(), $sformatf("%s: an output is unknown", label));
    check(run === 1'b0 && ready === 1'b0 && ck_run === 1'b0 && hold === 1'b1,
          $sformatf("%s: outputs not in reset", label));
  endtask

  int pulses;
  int edges;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // supply up in PD with the bias output still unknown
    #1 pd = 1'b1;
    #19;
    check(known(), "an output is unknown in PD");
    expect_reset("PD with BIAS_OK unknown");
    bias_ok = 1'b0;

    // power-up with PD low and BIAS_OK late
    @(negedge clk) pd = 1'b0;
    #5 expect_reset("PD released, bias down");
    clocks(30);
    expect_reset("thirty clocks with the bias down");
    @(negedge clk) #20 bias_ok = 1'b1;
    expect_wake("late bias");

    // the wake counter stays stopped, and the pump clock follows CLK
    clocks(40);
    check(run === 1'b1, "RUN fell while running");
    @(negedge clk) #5 check(ck_run === 1'b0, "CK_RUN high while CLK low");
    @(posedge clk) #5 check(ck_run === 1'b1, "CK_RUN low while CLK high");

    // power-good rises and falls through two flops
    @(negedge clk) #20 pg = 1'b1;
    clocks(SYNC_EDGES - 1);
    check(ready === 1'b0, "READY rose before the synchroniser");
    clocks(1);
    check(ready === 1'b1, "READY not high two clocks after PG");
    @(negedge clk) #20 pg = 1'b0;
    clocks(SYNC_EDGES - 1);
    check(ready === 1'b1, "READY fell before the synchroniser");
    clocks(1);
    check(ready === 1'b0, "READY still high two clocks after PG fell");
    repeat (3) begin
      @(negedge clk) #20 pg = ~pg;
      clocks(SYNC_EDGES);
      check(ready === pg, "READY does not follow PG after two clocks");
    end
    @(negedge clk) #20 pg = 1'b1;
    clocks(SYNC_EDGES);

    // pump pulses counted over a known number of clocks
    pulses = pump_pulses;
    edges = clock_edges;
    clocks(25);
    check(pump_pulses - pulses == clock_edges - edges,
          $sformatf("%0d CK_RUN pulses in %0d clocks", pump_pulses - pulses, clock_edges - edges));

    // short PD pulse in the clock's low phase: everything resets, and the wake starts again
    @(negedge clk) #10 pd = 1'b1;
    #5 expect_reset("PD pulse");
    #20 pd = 1'b0;
    #5 expect_reset("after the PD pulse");
    expect_wake("after the PD pulse");
    clocks(SYNC_EDGES);
    check(ready === 1'b1, "READY did not return after the PD pulse");

    // PD pulse in the clock's high phase cuts the pulse and holds CK_RUN low
    @(posedge clk) #10 pd = 1'b1;
    #5 expect_reset("PD in the high phase");
    pulses = pump_pulses;
    clocks(5);
    check(pump_pulses == pulses, "CK_RUN runs in PD");
    expect_reset("five clocks in PD");
    @(negedge clk) #10 pd = 1'b0;
    expect_wake("second wake");

    // bias loss drops RUN at once, and the wake starts from its return
    @(negedge clk) #20 bias_ok = 1'b0;
    #5 expect_reset("bias lost");
    clocks(3);
    @(negedge clk) #20 bias_ok = 1'b1;
    expect_wake("bias returned");

    // PD entry with PG high
    clocks(SYNC_EDGES);
    check(ready === 1'b1, "READY not back before PD entry");
    @(negedge clk) #20 pd = 1'b1;
    #5 expect_reset("PD entry");
    clocks(5);
    expect_reset("five clocks after PD entry");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
