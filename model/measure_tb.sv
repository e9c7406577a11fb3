`timescale 1ns / 1ps

module measure_tb;

  localparam realtime HALF_PERIOD = 50;
  localparam realtime SLEEP = 1000;
  localparam realtime SETTLE = 12000;
  localparam realtime WINDOW = 2000;
  localparam realtime SAMPLE = 10;

  real vdd = 1.8;
  real temp = 27.0;
  real iload = 0.0;
  logic [3:0] trim = 4'd8;
  logic pd = 1'b1;
  logic clk = 1'b0;
  real vout;
  logic ready;

  boost_model dut (
    .VDD(vdd), .TEMP(temp), .ILOAD(iload), .TRIM(trim), .PD(pd), .CLK(clk),
    .VOUT(vout), .READY(ready)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // one point a line of the file: code, supply (V), temperature (C), load (A)
  string path;
  int file;
  int code;
  int fields;
  real supply, temperature, load, sum;
  int n;
  logic ready_throughout;

  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "measure_tb: no +points file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "measure_tb: cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f %f %f\n", code, supply, temperature, load);
      if (fields == 4) begin
        pd = 1'b1;
        #(SLEEP);
        trim = code[3:0];
        vdd = supply;
        temp = temperature;
        iload = load;
        @(negedge clk) #20 pd = 1'b0;
        #(SETTLE);
        sum = 0.0;
        n = 0;
        ready_throughout = 1'b1;
        repeat (int'(WINDOW / SAMPLE)) begin
          #(SAMPLE);
          sum += vout;
          n++;
          if (ready !== 1'b1) ready_throughout = 1'b0;
        end
        $display("point %0d %.3f %.1f %.3e %.6f %0d %0d", code, supply, temperature, load, sum / n,
                 ready_throughout, dut.errors);
      end else if (fields != -1) $fatal(1, "measure_tb: garbled line in %s", path);
    end
    $finish;
  end

endmodule
