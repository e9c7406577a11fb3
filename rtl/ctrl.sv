module ctrl (
  input  logic CLK,
  input  logic PD,
  input  logic BIAS_OK,
  input  logic PG,
  output logic READY,
  output logic RUN,
  output logic HOLD,
  output logic CK_RUN
);

  logic clock;
  logic wake_clock;
  logic reset_async_n;
  logic [1:0] reset_sync;
  logic [3:0] wake_count;
  logic pump_q;
  logic run_q;
  logic [1:0] pg_sync;

  // clock stopped at the first gate in power-down
  assign clock = CLK & ~PD;

  // power-down or bias not up counts as reset
  assign reset_async_n = ~PD & BIAS_OK;

  // wake clock, stopped once RUN is set
  // the reset synchroniser shares it with the counter, so that the release and the
  // first count never race through the gate's insertion delay
  sky130_fd_sc_hd__dlclkp_1 wake_gate (
    .CLK (clock),
    .GATE(~run_q),
    .GCLK(wake_clock)
  );

  always_ff @(posedge wake_clock or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  // wake counter, 16 clocks from the reset release
  // the pump starts four clocks before RUN, while VOUT is still tied to VDD and the hold loop keeps
  // VREG at VDD/2, so that its flying capacitors take their running charge before the loop closes
  always_ff @(posedge wake_clock or negedge reset_sync[1])
    if (!reset_sync[1]) begin
      wake_count <= '0;
      pump_q <= 1'b0;
      run_q <= 1'b0;
    end else begin
      wake_count <= wake_count + 4'd1;
      pump_q <= wake_count >= 4'd11;
      run_q <= &wake_count;
    end

  // outputs sized for tens of fF of macro wire, because HOLD made from RUN by the
  // smallest cells fell 3.2 ns after its clock edge at ss_cold
  sky130_fd_sc_hd__and2_2 run_driver (
    .A(run_q),
    .B(BIAS_OK),
    .X(RUN)
  );

  sky130_fd_sc_hd__nand2_2 hold_driver (
    .A(run_q),
    .B(BIAS_OK),
    .Y(HOLD)
  );

  // pump clock through the kit's glitch-free gate
  sky130_fd_sc_hd__dlclkp_1 run_gate (
    .CLK (clock),
    .GATE(pump_q),
    .GCLK(CK_RUN)
  );

  // power-good
  always_ff @(posedge clock or negedge reset_sync[1])
    if (!reset_sync[1]) pg_sync <= 2'b00;
    else pg_sync <= {pg_sync[0], PG};

  sky130_fd_sc_hd__and3_1 ready_driver (
    .A(pg_sync[1]),
    .B(run_q),
    .C(BIAS_OK),
    .X(READY)
  );

endmodule
