module ctrl (
  input  logic        CLK,
  input  logic        PD,
  input  logic        BIAS_OK,
  input  logic        PG,
  input  logic [3:0]  TRIM,
  output logic        READY,
  output logic        RUN,
  output logic        HOLD,
  output logic        CK_RUN,
  output logic [15:0] SEL
);

  localparam int WAKE_CLOCKS = 16;

  logic clock;
  logic reset_async_n;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [4:0] wake_count;
  logic wake_done;
  logic run_q;
  logic [1:0] pg_sync;

  // clock stopped at the first gate in power-down
  assign clock = CLK & ~PD;

  // bias not up counts as reset, so a supply ramp with PD low starts clean
  assign reset_async_n = ~PD & BIAS_OK;

  always_ff @(posedge clock or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // wake counter, stops once done to keep the logic quiet
  assign wake_done = (wake_count == 5'(WAKE_CLOCKS));

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) wake_count <= '0;
    else if (!wake_done) wake_count <= wake_count + 5'd1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) run_q <= 1'b0;
    else run_q <= wake_done;

  assign RUN = run_q & BIAS_OK;

  // pass device held off from PD release until the pump runs
  assign HOLD = ~PD & ~RUN;

  // pump clock through the kit's glitch-free gate
  sky130_fd_sc_hd__dlclkp_1 run_gate (
    .CLK (clock),
    .GATE(run_q),
    .GCLK(CK_RUN)
  );

  // power-good
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) pg_sync <= 2'b00;
    else pg_sync <= {pg_sync[0], PG};

  assign READY = pg_sync[1] & run_q;

  // trim select
  always_comb begin
    SEL = '0;
    SEL[TRIM] = 1'b1;
  end

endmodule
