`timescale 1ns / 1ps

module table_tb;

  real vdd = 1.8;
  real temp = 27.0;
  real vout;
  logic ready;

  boost_model dut (
    .VDD(vdd), .TEMP(temp), .ILOAD(0.0), .TRIM(4'd8), .PD(1'b1), .CLK(1'b0), .VOUT(vout), .READY(ready)
  );

  // one read a line of the file: row index, supply (V), temperature (C)
  string path;
  int file;
  int name;
  int fields;
  real supply, temperature;

  initial begin
    if (!$value$plusargs("reads=%s", path)) $fatal(1, "table_tb: no +reads file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "table_tb: cannot open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f %f\n", name, supply, temperature);
      if (fields == 3) $display("read %0d %.4f %.2f %.9e", name, supply, temperature,
                                dut.table_at(name, supply, temperature));
      else if (fields != -1) $fatal(1, "table_tb: garbled line in %s", path);
    end

    // then the input checks at one temperature
    if ($value$plusargs("temp=%f", temp)) begin
      #20;
      $display("inputs %0d %0d %0d", dut.inputs_valid, ready, dut.errors);
    end
    $finish;
  end

endmodule
