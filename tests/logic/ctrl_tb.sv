`timescale 1ns / 1ps

module ctrl_tb;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        bias_ok;
  logic        pg = 1'b0;
  logic [3:0]  trim = 4'd8;
  logic        ready, run, hold, ck_run;
  logic [15:0] sel;
  int failures = 0;
  int checks = 0;


  ctrl dut (
    .CLK(clk), .PD(pd), .BIAS_OK(bias_ok), .PG(pg), .TRIM(trim),
    .READY(ready), .RUN(run), .HOLD(hold), .CK_RUN(ck_run), .SEL(sel)
  );

  always #50 clk = ~clk;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #5;
  endtask

  // no output may be unknown once power is up, sampled clear of the clock edges
  always @(negedge clk) begin
    #10;
    if ((^{ready, run, hold, ck_run, sel}) === 1'bx)
      check(1'b0, $sformatf("an output is unknown: READY %b RUN %b HOLD %b CK_RUN %b SEL %h",
                            ready, run, hold, ck_run, sel));
  end

  // READY and the pump clock need RUN
  always @(posedge ready) check(run === 1'b1, "READY rose without RUN");
  always @(posedge ck_run) check(run === 1'b1, "CK_RUN pulsed without RUN");

  int edges;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    // power-up with PD low: the bias output settles low and resets every flop
    #0.5 bias_ok = 1'b0;
    #5;
    check(run === 1'b0 && ready === 1'b0 && ck_run === 1'b0 && hold === 1'b1,
          "outputs not reset, or pass not held off, while BIAS_OK is low");
    clocks(30);
    check(run === 1'b0, "RUN rose before BIAS_OK");

    // wake: RUN after the reset synchroniser and 16 counted clocks
    @(negedge clk) bias_ok = 1'b1;
    edges = 0;
    while (run !== 1'b1 && edges < 40) begin
      @(posedge clk);
      #5 edges++;
    end
    check(edges == 19, $sformatf("RUN rose after %0d clocks, expected 19", edges));
    check(hold === 1'b0, "HOLD high while running");
    check(ready === 1'b0, "READY high with PG low");
    @(negedge clk) pg = 1'b1;
    clocks(1);
    check(ready === 1'b0, "READY rose before the synchroniser");
    clocks(1);
    check(ready === 1'b1, "READY not high two clocks after RUN with PG high");

    // pump clock follows CLK while running
    @(negedge clk) #5 check(ck_run === 1'b0, "CK_RUN high while CLK low");
    @(posedge clk) #5 check(ck_run === 1'b1, "CK_RUN low while CLK high");

    // power-good drop reaches READY through two flops
    @(negedge clk) pg = 1'b0;
    clocks(1);
    check(ready === 1'b1, "READY fell before the synchroniser");
    clocks(1);
    check(ready === 1'b0, "READY still high two clocks after PG fell");
    @(negedge clk) pg = 1'b1;
    clocks(2);
    check(ready === 1'b1, "READY did not return with PG");

    // power-down stops everything at once
    #20 pd = 1'b1;
    #5;
    check(run === 1'b0 && ready === 1'b0, "PD did not clear RUN and READY");
    check(hold === 1'b0, "HOLD high in PD");
    clocks(5);
    check(ck_run === 1'b0, "CK_RUN runs in PD");

    // second wake counts again from zero, with the pass held off until RUN
    @(negedge clk) pd = 1'b0;
    #5 check(hold === 1'b1, "HOLD low after PD release");
    edges = 0;
    while (run !== 1'b1 && edges < 40) begin
      @(posedge clk);
      #5 edges++;
    end
    check(edges == 19, $sformatf("second wake: RUN rose after %0d clocks, expected 19", edges));

    // bias loss drops RUN at once
    #20 bias_ok = 1'b0;
    #5;
    check(run === 1'b0 && ready === 1'b0, "BIAS_OK low did not clear RUN and READY");
    @(negedge clk) bias_ok = 1'b1;
    clocks(25);
    check(run === 1'b1, "no wake after BIAS_OK returned");

    // trim decode
    for (int code = 0; code < 16; code++) begin
      trim = code[3:0];
      #5;
      check(sel == (16'b1 << code), $sformatf("SEL wrong for code %0d", code));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
