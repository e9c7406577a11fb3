// test case for the trim tester: the tt parameters of benches/model.py with every divider ratio 8% high,
// so that the output stays more than 4% below 2.50 V even at code 15
localparam string CORNER = "tt";
localparam real CORNER_VDD_V = 1.8000;
localparam real CORNER_TEMP_C = 27.0;
localparam real VREF_V = 1.2000;
localparam real BIAS_START_S = 1.4811e-07;
localparam real SOFTSTART_TAU_S = 1.1551e-06;
localparam real STRING_OHM = 2.4999e+06;
localparam real EA_OFFSET_V = -3.6024e-04;
localparam real EA_OFFSET_PER_C = 3.3954e-06;
localparam real EA_OFFSET_PER_V = -1.0894e-04;
localparam real EA_MID_GAIN = 4.6424;
localparam real EA_SLEW_V_PER_S = 2.3303e+07;
localparam real PASS_RON_OHM = 4.2017e+02;
localparam real PASS_GM_S = 2.1157e-04;
localparam real PASS_GM_CURRENT_A = 1.6812e-05;
localparam real PASS_GM_EXPONENT = 0.8208;
localparam real PUMP_DRIVE_A = 4.8121e-06;
localparam real PUMP_VREG_LOW_V = 1.200;
localparam real PUMP_VREG_HIGH_V = 1.400;
localparam real PUMP_ROUT_LOW_OHM = 8.0079e+03;
localparam real PUMP_ROUT_HIGH_OHM = 7.3994e+03;
localparam real PUMP_ROUT_FLOOR_OHM = 3.6997e+03;
localparam real COUT_F = 3.9997e-11;
localparam real RIPPLE_SHARE = 0.3590;
localparam real RIPPLE_FIXED_V = 1.1687e-03;
localparam real PG_RISE_V = 2.4020;
localparam real PG_FALL_V = 2.2961;
localparam real TIE_OHM = 7.6675e+03;
localparam real DIVIDER_TAU_S = 7.8957e-09;
localparam real EA_ZERO_HZ = 9.7437e+04;
localparam real HOLD_DELAY_S = 7.1608e-07;
localparam real HOLD_SLEW_V_PER_S = 2.3955e+06;
localparam real HOLD_TAU_S = 4.8257e-07;
localparam real HOLD_VREG_RATIO = 0.4886;

function automatic real switch_drop(input real vout);
  if (vout <= 1.60) return 0.00146;
  if (vout <= 1.70) return 0.00146 + (-0.00008) * (vout - 1.60) / 0.10;
  if (vout <= 1.80) return 0.00138 + (-0.00006) * (vout - 1.70) / 0.10;
  if (vout <= 1.90) return 0.00132 + (-0.00004) * (vout - 1.80) / 0.10;
  if (vout <= 2.00) return 0.00128 + (-0.00003) * (vout - 1.90) / 0.10;
  if (vout <= 2.10) return 0.00124 + (-0.00002) * (vout - 2.00) / 0.10;
  if (vout <= 2.20) return 0.00122 + (-0.00002) * (vout - 2.10) / 0.10;
  if (vout <= 2.30) return 0.00120 + (-0.00001) * (vout - 2.20) / 0.10;
  if (vout <= 2.40) return 0.00119 + (-0.00001) * (vout - 2.30) / 0.10;
  if (vout <= 2.50) return 0.00118 + (-0.00001) * (vout - 2.40) / 0.10;
  if (vout <= 2.60) return 0.00118 + (-0.00000) * (vout - 2.50) / 0.10;
  if (vout <= 2.70) return 0.00118 + (0.00000) * (vout - 2.60) / 0.10;
  return 0.00118;
endfunction

function automatic real divider_ratio(input logic [3:0] code);
  case (code)
    4'd0: return 0.544538;
    4'd1: return 0.541128;
    4'd2: return 0.537758;
    4'd3: return 0.534432;
    4'd4: return 0.531147;
    4'd5: return 0.527903;
    4'd6: return 0.524696;
    4'd7: return 0.521530;
    4'd8: return 0.518400;
    4'd9: return 0.515309;
    4'd10: return 0.512253;
    4'd11: return 0.509235;
    4'd12: return 0.506250;
    4'd13: return 0.503302;
    4'd14: return 0.500386;
    4'd15: return 0.497505;
    default: return 0.0;
  endcase
endfunction
