`timescale 1ns / 1ps

module wake_tb;

  localparam realtime CLOCK_START = 500;
  localparam realtime HALF_PERIOD = 50;
  localparam realtime SAMPLE = 10;
  localparam realtime STOP = 13500;

  real vdd = 1.8;
  real temp = 27.0;
  real load = 5e-6;
  real release_us = 1.0;
  int code = 8;
  real iload = 0.0;
  logic [3:0] trim;
  logic pd = 1'b1;
  logic clk = 1'b0;
  real vout;
  logic ready;

  boost_model dut (
    .VDD(vdd), .TEMP(temp), .ILOAD(iload), .TRIM(trim), .PD(pd), .CLK(clk),
    .VOUT(vout), .READY(ready)
  );

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("temp=%f", temp));
    void'($value$plusargs("load=%f", load));
    void'($value$plusargs("release_us=%f", release_us));
    void'($value$plusargs("code=%d", code));
    trim = code[3:0];
  end

  initial begin
    #(CLOCK_START);
    forever #(HALF_PERIOD) clk = ~clk;
  end

  // PD release with the load
  initial begin
    #(release_us * 1000);
    pd = 1'b0;
    iload = load;
  end

  initial begin
    #(SAMPLE);
    while ($realtime <= STOP) begin
      $display("sample %.4e %.6f %.3f %.4f %.4f", $realtime * 1e-9, vout, ready ? vdd : 0.0, vdd, pd ? vdd : 0.0);
      #(SAMPLE);
    end
    $finish;
  end

endmodule
