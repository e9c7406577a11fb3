`timescale 1ns / 1ps

module model_tb;

  localparam realtime HALF_PERIOD = 50;
  localparam real TARGET_V = 2.50;
  localparam real READY_LOW_V = 0.91 * TARGET_V;
  localparam real READY_HIGH_V = 1.07 * TARGET_V;
  localparam real WAKE_US = 10.0;
  localparam int PUMP_LEAD = 4;

  real vdd = 1.8;
  real temp = 27.0;
  real iload = 0.0;
  logic [3:0] trim = 4'd8;
  logic pd = 1'b1;
  logic clk = 1'b0;
  real vout;
  logic ready;
  int failures = 0;
  int checks = 0;
  int expected_errors = 0;

  boost_model dut (
    .VDD(vdd), .TEMP(temp), .ILOAD(iload), .TRIM(trim), .PD(pd), .CLK(clk),
    .VOUT(vout), .READY(ready)
  );

  always #(HALF_PERIOD) clk = ~clk;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic logic is_nan(input real value);
    return value != value;
  endfunction

  // VOUT tied to VDD through the tie's resistance
  function automatic logic tied(input real level, input real supply);
    return level <= supply && level > supply - 0.1;
  endfunction

  function automatic real code_level(input int code);
    return TARGET_V * (1.0 + 0.006 * (code - 8));
  endfunction

  // monitors, sampled clear of the clock edges while the inputs are valid
  logic checking = 1'b1;
  int pump_pulses_in_hold = 0;

  always @(negedge clk) begin
    #10;
    if (checking && dut.inputs_valid) begin
      check((^{ready, dut.run, dut.hold, dut.ck_run}) !== 1'bx,
            $sformatf("an output is unknown: READY %b RUN %b HOLD %b CK_RUN %b",
                      ready, dut.run, dut.hold, dut.ck_run));
      if (ready === 1'b1)
        check(vout >= READY_LOW_V && vout <= READY_HIGH_V,
              $sformatf("READY high with VOUT at %0.4f V", vout));
      if (pd === 1'b1)
        check(ready === 1'b0 && dut.run === 1'b0 && dut.ck_run === 1'b0 && tied(vout, vdd),
              $sformatf("PD: READY %b RUN %b CK_RUN %b VOUT %0.4f V", ready, dut.run, dut.ck_run, vout));
    end
  end

  // RUN never falls while PD is low
  always @(negedge dut.run)
    if (checking) check(pd !== 1'b0, "RUN fell while PD was low");

  // CK_RUN runs with RUN, and ahead of it only for the pump's lead in a wake
  always @(posedge dut.ck_run) begin
    if (checking) check(pd === 1'b0, "CK_RUN pulsed in PD");
    #5;
    if (dut.run !== 1'b1) begin
      pump_pulses_in_hold++;
      if (checking) check(pump_pulses_in_hold < PUMP_LEAD,
                          $sformatf("%0d CK_RUN pulses before RUN in one wake", pump_pulses_in_hold));
    end
  end

  always @(posedge pd or negedge dut.bias_ok) pump_pulses_in_hold = 0;

  // PD release, then the time to READY with VOUT in its final band
  task automatic wake(input string label, output real wake_us);
    realtime released_at;
    @(negedge clk) #20 pd = 1'b0;
    released_at = $realtime;
    while (!(ready === 1'b1 && $realtime - released_at > 1000 && vout > 0.98 * dut.vout_loop)
           && $realtime - released_at < 2 * WAKE_US * 1000)
      #10;
    wake_us = ($realtime - released_at) / 1000.0;
    check(ready === 1'b1, $sformatf("%s: READY not high %0.1f us after PD release", label, wake_us));
  endtask

  task automatic settle(input real us);
    #(us * 1000);
  endtask

  // mean VOUT over a window, so that the ripple averages out
  task automatic mean_vout(input real us, output real level);
    real sum;
    int n;
    sum = 0.0;
    n = 0;
    repeat (int'(us * 100)) begin
      #10;
      sum += vout;
      n++;
    end
    level = sum / n;
  endtask

  task automatic enter_pd();
    @(negedge clk) #20 pd = 1'b1;
    #5;
  endtask

  real wake_us;
  real level;
  real previous;
  real lowest;
  real baseline;
  realtime step_at;
  realtime settled_at;
  int errors_before;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // PD from the start
    settle(2.0);
    check(ready === 1'b0 && dut.run === 1'b0 && dut.ck_run === 1'b0, "outputs not low in PD");
    check(tied(vout, vdd), $sformatf("VOUT %0.4f V in PD, not tied to VDD", vout));

    // first wake at code 8 with 5 uA
    iload = 5e-6;
    wake("first wake", wake_us);
    check(wake_us <= WAKE_US, $sformatf("first wake took %0.2f us", wake_us));
    settle(8.0);
    mean_vout(2.0, level);
    check(level > 0.98 * TARGET_V && level < 1.02 * TARGET_V, $sformatf("VOUT %0.4f V at code 8", level));

    // load step 1 to 5 uA
    iload = 1e-6;
    settle(15.0);
    mean_vout(1.0, baseline);
    iload = 5e-6;
    step_at = $realtime;
    lowest = vout;
    settled_at = step_at;
    while ($realtime - step_at < 10000) begin
      #10;
      if (vout < lowest) lowest = vout;
      if (dut.vout_loop < baseline - 0.010 || dut.vout_loop > baseline + 0.010) settled_at = $realtime;
      check(ready === 1'b1, "READY fell in the load step");
    end
    check(baseline - lowest < 0.080, $sformatf("load step undershoot %0.1f mV", 1e3 * (baseline - lowest)));
    check((settled_at - step_at) / 1000.0 < 5.0,
          $sformatf("load step settled in %0.2f us", (settled_at - step_at) / 1000.0));

    // supply moved across its range with PD low
    repeat (2) begin
      for (int i = 0; i <= 36; i++) begin
        vdd = 1.62 + 0.01 * i;
        #100;
      end
      for (int i = 36; i >= 0; i--) begin
        vdd = 1.62 + 0.01 * i;
        #100;
      end
    end
    vdd = 1.8;
    check(dut.run === 1'b1 && ready === 1'b1, "RUN or READY low after the supply moved");

    // short PD pulses in either clock phase
    @(negedge clk) #20 pd = 1'b1;
    #25 pd = 1'b0;
    #5 check(dut.run === 1'b0 && ready === 1'b0, "outputs not reset by a PD pulse in the low phase");
    wake("after a PD pulse in the low phase", wake_us);
    settle(3.0);
    @(posedge clk) #10 pd = 1'b1;
    #30 pd = 1'b0;
    #5 check(dut.run === 1'b0 && ready === 1'b0, "outputs not reset by a PD pulse in the high phase");
    wake("after a PD pulse in the high phase", wake_us);
    settle(3.0);

    // every trim code from PD, rising by a step each; READY is judged only clear of its rising threshold,
    // because the lowest codes of a typical part stay below it
    previous = 0.0;
    for (int code = 0; code < 16; code++) begin
      enter_pd();
      settle(1.0);
      trim = code[3:0];
      @(negedge clk) #20 pd = 1'b0;
      settle(12.0);
      mean_vout(2.0, level);
      if (level >= 0.97 * TARGET_V) check(ready === 1'b1, $sformatf("code %0d: READY low at %0.4f V", code, level));
      if (level < 0.95 * TARGET_V) check(ready === 1'b0, $sformatf("code %0d: READY high at %0.4f V", code, level));
      check(level > 0.99 * code_level(code) && level < 1.01 * code_level(code),
            $sformatf("code %0d: VOUT %0.4f V against %0.4f V", code, level, code_level(code)));
      if (code > 0)
        check(level - previous > 0.003 * TARGET_V && level - previous < 0.009 * TARGET_V,
              $sformatf("code %0d: step of %0.2f mV", code, 1e3 * (level - previous)));
      previous = level;
    end
    trim = 4'd8;

    // supply ramp from 0 V with PD low: in reset until the supply is valid and the bias is up
    enter_pd();
    vdd = 0.0;
    pd = 1'b0;
    errors_before = dut.errors;
    expected_errors++;
    for (int i = 0; i <= 100; i++) begin
      vdd = 0.018 * i;
      #100;
      if (vdd < 1.62) check(dut.run === 1'b0 && ready === 1'b0 && dut.ck_run === 1'b0,
                            $sformatf("RUN %b READY %b CK_RUN %b at %0.2f V", dut.run, ready, dut.ck_run, vdd));
    end
    check(dut.errors == errors_before + 1, "the low supply was not reported once");
    check(is_nan(vout) == 1'b0, "VOUT not a number with the supply valid");
    settle(2.0);
    check(dut.run === 1'b1, "no RUN after the supply ramp");
    settle(8.0);
    check(ready === 1'b1, "no READY after the supply ramp");

    // bad inputs: READY low, VOUT not a number, and an error each
    checking = 1'b0;
    errors_before = dut.errors;
    trim = 4'bx01x;
    #200;
    check(ready === 1'b0 && is_nan(vout), "a trim code with unknown bits gave an output");
    trim = 4'd8;
    temp = 90.0;
    #200;
    check(ready === 1'b0 && is_nan(vout), "a temperature of 90 C gave an output");
    temp = 27.0;
    vdd = 2.1;
    #200;
    check(ready === 1'b0 && is_nan(vout), "a supply of 2.1 V gave an output");
    vdd = 1.8;
    pd = 1'bz;
    #200;
    check(ready === 1'b0 && is_nan(vout), "an unknown PD gave an output");
    check(dut.errors == errors_before + 4, $sformatf("%0d errors for four bad inputs", dut.errors - errors_before));
    expected_errors += 4;
    pd = 1'b1;
    #200;
    checking = 1'b1;

    // back to a normal wake
    wake("after the bad inputs", wake_us);
    check(wake_us <= WAKE_US, $sformatf("wake after the bad inputs took %0.2f us", wake_us));
    check(dut.errors == expected_errors, $sformatf("%0d model errors, %0d expected", dut.errors, expected_errors));

    // PD entry
    enter_pd();
    settle(1.0);
    check(ready === 1'b0 && dut.run === 1'b0 && dut.ck_run === 1'b0 && tied(vout, vdd), "outputs not low after PD entry");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
