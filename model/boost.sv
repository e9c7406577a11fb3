`timescale 1ns / 1ps

`ifndef BOOST_PARAMS
`define BOOST_PARAMS "params/tt_table.svh"
`endif

module boost_model (
  input  real        VDD,
  input  real        TEMP,
  input  real        ILOAD,
  input  logic [3:0] TRIM,
  input  logic       PD,
  input  logic       CLK,
  output real        VOUT,
  output logic       READY
);

`include `BOOST_PARAMS

  localparam real VDD_MIN = 1.62;
  localparam real VDD_MAX = 1.98;
  localparam real TEMP_MIN = -40.0;
  localparam real TEMP_MAX = 85.0;
  localparam real PI = 3.14159265358979;
  localparam real CVREG_F = 5e-12;
  localparam real STEP_NS = 5.0;
  localparam real STEP_S = STEP_NS * 1e-9;
  localparam logic [63:0] NOT_A_NUMBER = 64'h7FF8_0000_0000_0000;

  logic bias_ok;
  logic pg = 1'b0;
  logic ready_logic, run, hold, ck_run;
  int errors = 0;

  // PD reaches the logic 1 ns late, so that a level given at time zero still gives the
  // asynchronous reset a falling edge after the flops are waiting for it
  wire pd_logic;
  assign #1 pd_logic = PD;

  ctrl logic_block (
    .CLK(CLK), .PD(pd_logic), .BIAS_OK(bias_ok), .PG(pg),
    .READY(ready_logic), .RUN(run), .HOLD(hold), .CK_RUN(ck_run)
  );

  // input checks; a table of one point holds its values everywhere, and a longer one only within its ends
  logic supply_valid, temp_valid, code_valid, pd_valid, inputs_valid;
  string complaint;

  function automatic logic in_table(input real level, input logic is_temp);
    int last;
    last = is_temp ? TEMP_POINTS - 1 : SUPPLY_POINTS - 1;
    if (last == 0) return 1'b1;
    return is_temp ? level >= table_temp(0) && level <= table_temp(last)
                   : level >= table_supply(0) && level <= table_supply(last);
  endfunction

  always_comb begin
    supply_valid = VDD >= VDD_MIN && VDD <= VDD_MAX && in_table(VDD, 1'b0);
    temp_valid = TEMP >= TEMP_MIN && TEMP <= TEMP_MAX && in_table(TEMP, 1'b1);
    code_valid = !$isunknown(TRIM);
    pd_valid = !$isunknown(PD);
    inputs_valid = supply_valid && temp_valid && code_valid && pd_valid;
  end

  always @(inputs_valid, supply_valid, temp_valid, code_valid, pd_valid)
    if (!inputs_valid) begin
      complaint = "";
      if (!supply_valid)
        complaint = {complaint, $sformatf(" supply %0.3f V outside 1.62 to 1.98 V or its table;", VDD)};
      if (!temp_valid)
        complaint = {complaint, $sformatf(" temperature %0.1f C outside -40 to 85 C or its table;", TEMP)};
      if (!code_valid) complaint = {complaint, $sformatf(" trim code %b is not a number;", TRIM)};
      if (!pd_valid) complaint = {complaint, $sformatf(" PD is %b;", PD)};
      errors++;
      $error("boost_model:%s READY held low and VOUT not a number", complaint);
    end

  // parameters at the present supply and temperature, piecewise linear in each between the table's points
  // and held beyond its ends
  real value [0:NAMES-1];
  real table_vdd = 0.0;
  real table_temp_c = 0.0;
  logic table_read = 1'b0;

  function automatic real axis(input logic is_temp, input int index);
    return is_temp ? table_temp(index) : table_supply(index);
  endfunction

  function automatic int lower_point(input logic is_temp, input int count, input real level);
    int low = 0;
    while (low < count - 2 && level > axis(is_temp, low + 1)) low++;
    return low;
  endfunction

  function automatic real upper_weight(input logic is_temp, input int count, input int low, input real level);
    real weight;
    if (count < 2) return 0.0;
    weight = (level - axis(is_temp, low)) / (axis(is_temp, low + 1) - axis(is_temp, low));
    return weight < 0.0 ? 0.0 : (weight > 1.0 ? 1.0 : weight);
  endfunction

  function automatic real table_at(input int name, input real supply, input real temperature);
    int t0, t1, v0, v1;
    real wt, wv;
    t0 = lower_point(1'b1, TEMP_POINTS, temperature);
    t1 = TEMP_POINTS > 1 ? t0 + 1 : t0;
    wt = upper_weight(1'b1, TEMP_POINTS, t0, temperature);
    v0 = lower_point(1'b0, SUPPLY_POINTS, supply);
    v1 = SUPPLY_POINTS > 1 ? v0 + 1 : v0;
    wv = upper_weight(1'b0, SUPPLY_POINTS, v0, supply);
    return (1.0 - wt) * ((1.0 - wv) * table_value(name, t0 * SUPPLY_POINTS + v0)
                         + wv * table_value(name, t0 * SUPPLY_POINTS + v1))
           + wt * ((1.0 - wv) * table_value(name, t1 * SUPPLY_POINTS + v0)
                   + wv * table_value(name, t1 * SUPPLY_POINTS + v1));
  endfunction

  task automatic read_table(input real supply, input real temperature);
    for (int name = 0; name < NAMES; name++) value[name] = table_at(name, supply, temperature);
    table_vdd = supply;
    table_temp_c = temperature;
    table_read = 1'b1;
  endtask

  // block equations
  function automatic real beta(input logic [3:0] code);
    return value[RATIO + code];
  endfunction

  function automatic real switch_drop(input real vout);
    real weight;
    if (vout <= drop_level(0)) return value[DROP];
    for (int index = 1; index < DROP_LEVELS; index++)
      if (vout <= drop_level(index)) begin
        weight = (vout - drop_level(index - 1)) / (drop_level(index) - drop_level(index - 1));
        return value[DROP + index - 1] + weight * (value[DROP + index] - value[DROP + index - 1]);
      end
    return value[DROP + DROP_LEVELS - 1];
  endfunction

  function automatic real pump_rout(input real vreg);
    real rout;
    rout = value[PUMP_ROUT_LOW_OHM] + (value[PUMP_ROUT_HIGH_OHM] - value[PUMP_ROUT_LOW_OHM])
           * (vreg - PUMP_VREG_LOW_V) / (PUMP_VREG_HIGH_V - PUMP_VREG_LOW_V);
    return rout > value[PUMP_ROUT_FLOOR_OHM] ? rout : value[PUMP_ROUT_FLOOR_OHM];
  endfunction

  function automatic real pass_current(input real output_current);
    return 2.0 * output_current + value[PUMP_DRIVE_A];
  endfunction

  function automatic real vreg_max(input real supply, input real output_current);
    return supply - pass_current(output_current) * value[PASS_RON_OHM];
  endfunction

  function automatic real pass_gm(input real output_current);
    return value[PASS_GM_S]
           * (pass_current(output_current) / value[PASS_GM_CURRENT_A]) ** value[PASS_GM_EXPONENT];
  endfunction

  function automatic real crossover_hz(input logic [3:0] code, input real output_current);
    return 2.0 * beta(code) * value[EA_MID_GAIN] * pass_gm(output_current)
           / (2.0 * PI * (CVREG_F + 4.0 * value[COUT_F]));
  endfunction

  function automatic real pump_current_at(input real vreg_level, input real output_level);
    real current;
    current = (2.0 * vreg_level - output_level) / pump_rout(vreg_level);
    return current > 0.0 ? current : 0.0;
  endfunction

  // hold loop: from VDD towards its target, first order with a slew limit
  function automatic real hold_step(input real vreg_level, input real supply);
    real change;
    change = (value[HOLD_VREG_RATIO] * supply - vreg_level) * (1.0 - $exp(-STEP_S / value[HOLD_TAU_S]));
    if (change > value[HOLD_SLEW_V_PER_S] * STEP_S) change = value[HOLD_SLEW_V_PER_S] * STEP_S;
    if (change < -value[HOLD_SLEW_V_PER_S] * STEP_S) change = -value[HOLD_SLEW_V_PER_S] * STEP_S;
    return vreg_level + change;
  endfunction

  function automatic real ripple_pp(input real output_current, input real clock_hz);
    return value[RIPPLE_SHARE] * output_current / (2.0 * clock_hz * value[COUT_F]) + value[RIPPLE_FIXED_V];
  endfunction

  // clock period from the last two rising edges
  realtime last_clock = 0;
  real clock_hz = 10e6;

  always @(posedge CLK) begin
    if (last_clock > 0 && $realtime > last_clock) clock_hz = 1e9 / ($realtime - last_clock);
    last_clock = $realtime;
  end

  realtime last_pump_edge = 0;

  always @(ck_run) last_pump_edge = $realtime;

  // state
  real bias_time = 0.0;
  real refss = 0.0;
  real fb = 0.0;
  real vout_loop = 0.0;
  real vreg = 0.0;
  real integral = 0.0;
  logic pumping;
  real output_current, target, demand, pump_current, pump_ceiling, slew_limit, wc, ripple;
  real vreg_top;

  initial VOUT = $bitstoreal(NOT_A_NUMBER);

  initial forever begin
    #(STEP_NS);

    // parameters follow the supply and temperature while both are valid
    if (supply_valid && temp_valid && (!table_read || VDD != table_vdd || TEMP != table_temp_c))
      read_table(VDD, TEMP);

    // bias start
    if (PD === 1'b0 && supply_valid) bias_time += STEP_S;
    else bias_time = 0.0;
    bias_ok = table_read && bias_time > 0.0 && bias_time >= value[BIAS_START_S];

    // the pump runs ahead of RUN once CK_RUN has moved since PD release
    pumping = bias_time > 0.0 && last_pump_edge > $realtime - bias_time * 1e9;

    // loop and pump; VREG is at VDD in PD and follows the hold loop while HOLD is high, and VOUT is tied
    // to VDD until RUN, against the pump once it runs
    if (!inputs_valid) begin
      vout_loop = VDD;
      vreg = VDD;
      integral = 0.0;
    end else if (PD === 1'b1) begin
      output_current = ILOAD;
      vout_loop = VDD - output_current * value[TIE_OHM];
      vreg = VDD;
      integral = output_current;
    end else if (hold !== 1'b0) begin
      if (bias_time >= value[HOLD_DELAY_S]) vreg = hold_step(vreg, VDD);
      if (pumping) begin
        output_current = ILOAD + vout_loop / value[STRING_OHM];
        vout_loop += ((VDD - vout_loop) / value[TIE_OHM] + pump_current_at(vreg, vout_loop) - output_current)
                     * STEP_S / value[COUT_F];
      end else begin
        output_current = ILOAD + VDD / value[STRING_OHM];
        vout_loop = VDD - output_current * value[TIE_OHM];
      end

      // at RUN the loop takes over the pump's current at the held VREG
      integral = pump_current_at(vreg, vout_loop);
    end else begin
      output_current = ILOAD + vout_loop / value[STRING_OHM];
      target = vout_loop + (refss + value[EA_OFFSET_V] - fb) / beta(TRIM);
      wc = 2.0 * PI * crossover_hz(TRIM, output_current);
      slew_limit = value[COUT_F] * value[EA_SLEW_V_PER_S] / (beta(TRIM) * value[EA_MID_GAIN]);
      demand = value[COUT_F] * wc * (target - vout_loop);
      if (demand > slew_limit) demand = slew_limit;
      if (demand < -slew_limit) demand = -slew_limit;

      // the pump only sources, and no more than its headroom allows
      vreg_top = vreg_max(VDD, output_current);
      pump_ceiling = (2.0 * vreg_top - vout_loop) / pump_rout(vreg_top);
      pump_current = integral + demand;
      if (pump_current > pump_ceiling) pump_current = pump_ceiling;
      if (pump_current < 0.0) pump_current = 0.0;

      vout_loop += (pump_current - output_current) * STEP_S / value[COUT_F];
      integral += value[COUT_F] * wc * 2.0 * PI * value[EA_ZERO_HZ] * (target - vout_loop) * STEP_S;

      // the amplifier's output stops at its rails, so the integral stops with the pump's range
      if (integral > pump_ceiling) integral = pump_ceiling;
      if (integral < 0.0) integral = 0.0;
    end

    // divider: open in PD, and behind pdswitch its tap lags TOP
    if (PD !== 1'b0 || !inputs_valid) fb = 0.0;
    else fb += (beta(TRIM) * (vout_loop - switch_drop(vout_loop)) - fb)
               * (1.0 - $exp(-STEP_S / value[DIVIDER_TAU_S]));

    // soft-start reference: follows FB until RUN, then charges towards VREF
    if (PD !== 1'b0 || !supply_valid || !code_valid) refss = 0.0;
    else if (run !== 1'b1) refss = fb;
    else refss += (VREF_V - refss) * (1.0 - $exp(-STEP_S / value[SOFTSTART_TAU_S]));

    // ripple: a sawtooth restarted at every pump clock edge
    if (inputs_valid && run === 1'b1 && ck_run !== 1'bx) begin
      ripple = ripple_pp(output_current, clock_hz) * (0.5 - ($realtime - last_pump_edge) * 1e-9 * 2.0 * clock_hz);
      if (ripple < -0.5 * ripple_pp(output_current, clock_hz)) ripple = -0.5 * ripple_pp(output_current, clock_hz);
    end else ripple = 0.0;

    VOUT = inputs_valid ? vout_loop + ripple : $bitstoreal(NOT_A_NUMBER);

    // power-good comparator, off in PD and without the bias
    if (PD !== 1'b0 || !bias_ok || !inputs_valid) pg = 1'b0;
    else if (VOUT >= value[PG_RISE_V]) pg = 1'b1;
    else if (VOUT < value[PG_FALL_V]) pg = 1'b0;
  end

  assign READY = inputs_valid ? ready_logic : 1'b0;

endmodule
