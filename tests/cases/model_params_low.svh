// test case for the trim tester: the tt table of make model-tables with every divider ratio 8% high, so that the output
// stays about 3.5% below 2.50 V even at code 15
localparam string PARAMETER_SOURCE = "tt";
localparam int TEMP_POINTS = 3;
localparam int SUPPLY_POINTS = 3;
localparam real VREF_V = 1.2000;
localparam real PUMP_VREG_LOW_V = 1.200;
localparam real PUMP_VREG_HIGH_V = 1.400;
localparam int DROP_LEVELS = 12;
localparam int BIAS_START_S = 0;
localparam int SOFTSTART_TAU_S = 1;
localparam int STRING_OHM = 2;
localparam int EA_OFFSET_V = 3;
localparam int EA_MID_GAIN = 4;
localparam int EA_SLEW_V_PER_S = 5;
localparam int EA_ZERO_HZ = 6;
localparam int PASS_RON_OHM = 7;
localparam int PASS_GM_S = 8;
localparam int PASS_GM_CURRENT_A = 9;
localparam int PASS_GM_EXPONENT = 10;
localparam int PUMP_DRIVE_A = 11;
localparam int PUMP_ROUT_LOW_OHM = 12;
localparam int PUMP_ROUT_HIGH_OHM = 13;
localparam int PUMP_ROUT_FLOOR_OHM = 14;
localparam int COUT_F = 15;
localparam int RIPPLE_SHARE = 16;
localparam int RIPPLE_FIXED_V = 17;
localparam int PG_RISE_V = 18;
localparam int PG_FALL_V = 19;
localparam int TIE_OHM = 20;
localparam int DIVIDER_TAU_S = 21;
localparam int HOLD_DELAY_S = 22;
localparam int HOLD_SLEW_V_PER_S = 23;
localparam int HOLD_TAU_S = 24;
localparam int HOLD_VREG_RATIO = 25;
localparam int RATIO = 26;
localparam int DROP = 42;
localparam int NAMES = 54;

function automatic real table_temp(input int index);
  real values [0:2];
  values[0] = -4.000000e+01; values[1] = 2.700000e+01; values[2] = 8.500000e+01;
  return values[index];
endfunction

function automatic real table_supply(input int index);
  real values [0:2];
  values[0] = 1.620000e+00; values[1] = 1.800000e+00; values[2] = 1.980000e+00;
  return values[index];
endfunction

function automatic real drop_level(input int index);
  real values [0:11];
  values[0] = 1.600000e+00; values[1] = 1.700000e+00; values[2] = 1.800000e+00; values[3] = 1.900000e+00; values[4] = 2.000000e+00; values[5] = 2.100000e+00; values[6] = 2.200000e+00; values[7] = 2.300000e+00; values[8] = 2.400000e+00; values[9] = 2.500000e+00; values[10] = 2.600000e+00; values[11] = 2.700000e+00;
  return values[index];
endfunction

// points run over the supplies at each temperature in turn
function automatic real table_value(input int name, input int point);
  real values [0:8];
  case (name)
    BIAS_START_S: begin values[0] = 2.065420e-07; values[1] = 1.443740e-07; values[2] = 1.105170e-07; values[3] = 1.952280e-07; values[4] = 1.469930e-07; values[5] = 1.173540e-07; values[6] = 1.948090e-07; values[7] = 1.533230e-07; values[8] = 1.294100e-07; end
    SOFTSTART_TAU_S: begin values[0] = 1.160650e-06; values[1] = 1.160680e-06; values[2] = 1.160380e-06; values[3] = 1.156110e-06; values[4] = 1.155130e-06; values[5] = 1.153840e-06; values[6] = 1.152900e-06; values[7] = 1.151420e-06; values[8] = 1.149510e-06; end
    STRING_OHM: begin values[0] = 2.499860e+06; values[1] = 2.499870e+06; values[2] = 2.499890e+06; values[3] = 2.499920e+06; values[4] = 2.499940e+06; values[5] = 2.499950e+06; values[6] = 2.499730e+06; values[7] = 2.499740e+06; values[8] = 2.499760e+06; end
    EA_OFFSET_V: begin values[0] = -7.861260e-04; values[1] = -7.255360e-04; values[2] = -6.798100e-04; values[3] = -4.032590e-04; values[4] = -3.602360e-04; values[5] = -3.229920e-04; values[6] = -1.944730e-04; values[7] = -1.561380e-04; values[8] = -1.211570e-04; end
    EA_MID_GAIN: begin values[0] = 4.715570e+00; values[1] = 4.720370e+00; values[2] = 4.723860e+00; values[3] = 4.638070e+00; values[4] = 4.642420e+00; values[5] = 4.645130e+00; values[6] = 4.563430e+00; values[7] = 4.567600e+00; values[8] = 4.569770e+00; end
    EA_SLEW_V_PER_S: begin values[0] = 1.704130e+07; values[1] = 2.487560e+07; values[2] = 2.474940e+07; values[3] = 2.218110e+07; values[4] = 2.315710e+07; values[5] = 2.303710e+07; values[6] = 2.086450e+07; values[7] = 2.173830e+07; values[8] = 2.196600e+07; end
    EA_ZERO_HZ: begin values[0] = 9.725611e+04; values[1] = 9.725127e+04; values[2] = 9.722261e+04; values[3] = 9.745433e+04; values[4] = 9.743711e+04; values[5] = 9.741988e+04; values[6] = 9.759019e+04; values[7] = 9.755999e+04; values[8] = 9.754561e+04; end
    PASS_RON_OHM: begin values[0] = 4.778824e+02; values[1] = 4.091869e+02; values[2] = 3.711626e+02; values[3] = 4.792971e+02; values[4] = 4.201835e+02; values[5] = 3.854539e+02; values[6] = 4.797486e+02; values[7] = 4.266725e+02; values[8] = 3.944812e+02; end
    PASS_GM_S: begin values[0] = 2.542160e-04; values[1] = 2.564820e-04; values[2] = 2.573560e-04; values[3] = 2.100560e-04; values[4] = 2.115190e-04; values[5] = 2.121710e-04; values[6] = 1.832850e-04; values[7] = 1.845820e-04; values[8] = 1.851200e-04; end
    PASS_GM_CURRENT_A: begin values[0] = 1.669969e-05; values[1] = 1.671234e-05; values[2] = 1.670785e-05; values[3] = 1.682199e-05; values[4] = 1.680671e-05; values[5] = 1.680629e-05; values[6] = 1.697606e-05; values[7] = 1.696603e-05; values[8] = 1.696502e-05; end
    PASS_GM_EXPONENT: begin values[0] = 7.839008e-01; values[1] = 7.896864e-01; values[2] = 7.928378e-01; values[3] = 8.150178e-01; values[4] = 8.208950e-01; values[5] = 8.235410e-01; values[6] = 8.303766e-01; values[7] = 8.361217e-01; values[8] = 8.386036e-01; end
    PUMP_DRIVE_A: begin values[0] = 4.699583e-06; values[1] = 4.712233e-06; values[2] = 4.707766e-06; values[3] = 4.821925e-06; values[4] = 4.806658e-06; values[5] = 4.806250e-06; values[6] = 4.975841e-06; values[7] = 4.965825e-06; values[8] = 4.964825e-06; end
    PUMP_ROUT_LOW_OHM: begin values[0] = 9.235911e+03; values[1] = 9.236418e+03; values[2] = 9.240406e+03; values[3] = 8.019855e+03; values[4] = 8.021283e+03; values[5] = 8.022283e+03; values[6] = 7.747826e+03; values[7] = 7.746826e+03; values[8] = 7.747413e+03; end
    PUMP_ROUT_HIGH_OHM: begin values[0] = 7.507201e+03; values[1] = 7.503800e+03; values[2] = 7.506801e+03; values[3] = 7.404000e+03; values[4] = 7.404395e+03; values[5] = 7.404790e+03; values[6] = 7.358392e+03; values[7] = 7.358392e+03; values[8] = 7.359392e+03; end
    PUMP_ROUT_FLOOR_OHM: begin values[0] = 3.753601e+03; values[1] = 3.751900e+03; values[2] = 3.753400e+03; values[3] = 3.702000e+03; values[4] = 3.702197e+03; values[5] = 3.702395e+03; values[6] = 3.679196e+03; values[7] = 3.679196e+03; values[8] = 3.679696e+03; end
    COUT_F: begin values[0] = 3.999700e-11; values[1] = 3.999700e-11; values[2] = 3.999700e-11; values[3] = 3.999700e-11; values[4] = 3.999700e-11; values[5] = 3.999700e-11; values[6] = 3.999700e-11; values[7] = 3.999700e-11; values[8] = 3.999700e-11; end
    RIPPLE_SHARE: begin values[0] = 3.079672e-01; values[1] = 3.091701e-01; values[2] = 3.101859e-01; values[3] = 3.551921e-01; values[4] = 3.546659e-01; values[5] = 3.553026e-01; values[6] = 3.776917e-01; values[7] = 3.787893e-01; values[8] = 3.802570e-01; end
    RIPPLE_FIXED_V: begin values[0] = 1.280044e-03; values[1] = 1.293189e-03; values[2] = 1.264200e-03; values[3] = 1.210850e-03; values[4] = 1.238978e-03; values[5] = 1.211533e-03; values[6] = 1.113987e-03; values[7] = 1.115337e-03; values[8] = 1.095882e-03; end
    PG_RISE_V: begin values[0] = 2.401960e+00; values[1] = 2.402210e+00; values[2] = 2.402220e+00; values[3] = 2.401580e+00; values[4] = 2.401780e+00; values[5] = 2.402020e+00; values[6] = 2.401520e+00; values[7] = 2.401800e+00; values[8] = 2.401830e+00; end
    PG_FALL_V: begin values[0] = 2.296590e+00; values[1] = 2.296520e+00; values[2] = 2.296430e+00; values[3] = 2.296290e+00; values[4] = 2.296190e+00; values[5] = 2.296080e+00; values[6] = 2.296280e+00; values[7] = 2.296130e+00; values[8] = 2.296080e+00; end
    TIE_OHM: begin values[0] = 8.615716e+03; values[1] = 6.837350e+03; values[2] = 5.771631e+03; values[3] = 9.281021e+03; values[4] = 7.667500e+03; values[5] = 6.620252e+03; values[6] = 9.719908e+03; values[7] = 8.239338e+03; values[8] = 7.224460e+03; end
    DIVIDER_TAU_S: begin values[0] = 7.775400e-09; values[1] = 7.819700e-09; values[2] = 7.229600e-09; values[3] = 7.960600e-09; values[4] = 7.942000e-09; values[5] = 7.184900e-09; values[6] = 8.086700e-09; values[7] = 7.972000e-09; values[8] = 7.191200e-09; end
    HOLD_DELAY_S: begin values[0] = 1.129199e-06; values[1] = 8.272693e-07; values[2] = 6.440289e-07; values[3] = 9.274487e-07; values[4] = 7.160845e-07; values[5] = 5.803056e-07; values[6] = 8.303297e-07; values[7] = 6.643348e-07; values[8] = 5.555982e-07; end
    HOLD_SLEW_V_PER_S: begin values[0] = 1.869084e+06; values[1] = 2.362406e+06; values[2] = 2.890306e+06; values[3] = 1.815228e+06; values[4] = 2.395489e+06; values[5] = 3.072663e+06; values[6] = 1.691039e+06; values[7] = 2.208125e+06; values[8] = 2.813710e+06; end
    HOLD_TAU_S: begin values[0] = 4.947649e-07; values[1] = 4.780114e-07; values[2] = 4.624013e-07; values[3] = 4.902571e-07; values[4] = 4.825673e-07; values[5] = 4.688581e-07; values[6] = 5.094383e-07; values[7] = 5.038165e-07; values[8] = 4.884386e-07; end
    HOLD_VREG_RATIO: begin values[0] = 4.841608e-01; values[1] = 4.890448e-01; values[2] = 4.918397e-01; values[3] = 4.849436e-01; values[4] = 4.886429e-01; values[5] = 4.909774e-01; values[6] = 4.844044e-01; values[7] = 4.881258e-01; values[8] = 4.903921e-01; end
    RATIO + 0: begin values[0] = 5.445263e-01; values[1] = 5.445295e-01; values[2] = 5.445328e-01; values[3] = 5.445349e-01; values[4] = 5.445382e-01; values[5] = 5.445414e-01; values[6] = 5.445079e-01; values[7] = 5.445101e-01; values[8] = 5.445133e-01; end
    RATIO + 1: begin values[0] = 5.411167e-01; values[1] = 5.411200e-01; values[2] = 5.411221e-01; values[3] = 5.411243e-01; values[4] = 5.411275e-01; values[5] = 5.411297e-01; values[6] = 5.410994e-01; values[7] = 5.411027e-01; values[8] = 5.411059e-01; end
    RATIO + 2: begin values[0] = 5.377504e-01; values[1] = 5.377536e-01; values[2] = 5.377558e-01; values[3] = 5.377558e-01; values[4] = 5.377579e-01; values[5] = 5.377612e-01; values[6] = 5.377374e-01; values[7] = 5.377406e-01; values[8] = 5.377439e-01; end
    RATIO + 3: begin values[0] = 5.344250e-01; values[1] = 5.344283e-01; values[2] = 5.344304e-01; values[3] = 5.344294e-01; values[4] = 5.344315e-01; values[5] = 5.344348e-01; values[6] = 5.344142e-01; values[7] = 5.344175e-01; values[8] = 5.344196e-01; end
    RATIO + 4: begin values[0] = 5.311418e-01; values[1] = 5.311440e-01; values[2] = 5.311472e-01; values[3] = 5.311440e-01; values[4] = 5.311472e-01; values[5] = 5.311505e-01; values[6] = 5.311332e-01; values[7] = 5.311354e-01; values[8] = 5.311386e-01; end
    RATIO + 5: begin values[0] = 5.278986e-01; values[1] = 5.279018e-01; values[2] = 5.279040e-01; values[3] = 5.278997e-01; values[4] = 5.279029e-01; values[5] = 5.279062e-01; values[6] = 5.278921e-01; values[7] = 5.278943e-01; values[8] = 5.278975e-01; end
    RATIO + 6: begin values[0] = 5.246932e-01; values[1] = 5.246953e-01; values[2] = 5.246986e-01; values[3] = 5.246932e-01; values[4] = 5.246964e-01; values[5] = 5.246986e-01; values[6] = 5.246878e-01; values[7] = 5.246910e-01; values[8] = 5.246942e-01; end
    RATIO + 7: begin values[0] = 5.215277e-01; values[1] = 5.215298e-01; values[2] = 5.215331e-01; values[3] = 5.215266e-01; values[4] = 5.215298e-01; values[5] = 5.215320e-01; values[6] = 5.215244e-01; values[7] = 5.215277e-01; values[8] = 5.215309e-01; end
    RATIO + 8: begin values[0] = 5.183989e-01; values[1] = 5.184022e-01; values[2] = 5.184054e-01; values[3] = 5.183968e-01; values[4] = 5.184000e-01; values[5] = 5.184032e-01; values[6] = 5.183989e-01; values[7] = 5.184011e-01; values[8] = 5.184043e-01; end
    RATIO + 9: begin values[0] = 5.153090e-01; values[1] = 5.153123e-01; values[2] = 5.153144e-01; values[3] = 5.153058e-01; values[4] = 5.153090e-01; values[5] = 5.153123e-01; values[6] = 5.153112e-01; values[7] = 5.153134e-01; values[8] = 5.153166e-01; end
    RATIO + 10: begin values[0] = 5.122548e-01; values[1] = 5.122570e-01; values[2] = 5.122602e-01; values[3] = 5.122505e-01; values[4] = 5.122526e-01; values[5] = 5.122559e-01; values[6] = 5.122580e-01; values[7] = 5.122613e-01; values[8] = 5.122645e-01; end
    RATIO + 11: begin values[0] = 5.092384e-01; values[1] = 5.092405e-01; values[2] = 5.092438e-01; values[3] = 5.092319e-01; values[4] = 5.092351e-01; values[5] = 5.092384e-01; values[6] = 5.092438e-01; values[7] = 5.092470e-01; values[8] = 5.092492e-01; end
    RATIO + 12: begin values[0] = 5.062543e-01; values[1] = 5.062576e-01; values[2] = 5.062597e-01; values[3] = 5.062478e-01; values[4] = 5.062500e-01; values[5] = 5.062532e-01; values[6] = 5.062619e-01; values[7] = 5.062651e-01; values[8] = 5.062673e-01; end
    RATIO + 13: begin values[0] = 5.033059e-01; values[1] = 5.033092e-01; values[2] = 5.033124e-01; values[3] = 5.032984e-01; values[4] = 5.033016e-01; values[5] = 5.033038e-01; values[6] = 5.033167e-01; values[7] = 5.033189e-01; values[8] = 5.033221e-01; end
    RATIO + 14: begin values[0] = 5.003921e-01; values[1] = 5.003942e-01; values[2] = 5.003975e-01; values[3] = 5.003824e-01; values[4] = 5.003856e-01; values[5] = 5.003878e-01; values[6] = 5.004040e-01; values[7] = 5.004061e-01; values[8] = 5.004094e-01; end
    RATIO + 15: begin values[0] = 4.975128e-01; values[1] = 4.975150e-01; values[2] = 4.975182e-01; values[3] = 4.975020e-01; values[4] = 4.975052e-01; values[5] = 4.975085e-01; values[6] = 4.975268e-01; values[7] = 4.975290e-01; values[8] = 4.975322e-01; end
    DROP + 0: begin values[0] = 1.338000e-03; values[1] = 1.338000e-03; values[2] = 1.338000e-03; values[3] = 1.460000e-03; values[4] = 1.460000e-03; values[5] = 1.460000e-03; values[6] = 1.547000e-03; values[7] = 1.547000e-03; values[8] = 1.547000e-03; end
    DROP + 1: begin values[0] = 1.227000e-03; values[1] = 1.227000e-03; values[2] = 1.227000e-03; values[3] = 1.378000e-03; values[4] = 1.378000e-03; values[5] = 1.378000e-03; values[6] = 1.486000e-03; values[7] = 1.486000e-03; values[8] = 1.486000e-03; end
    DROP + 2: begin values[0] = 1.151000e-03; values[1] = 1.151000e-03; values[2] = 1.151000e-03; values[3] = 1.319000e-03; values[4] = 1.319000e-03; values[5] = 1.319000e-03; values[6] = 1.441000e-03; values[7] = 1.441000e-03; values[8] = 1.441000e-03; end
    DROP + 3: begin values[0] = 1.097000e-03; values[1] = 1.097000e-03; values[2] = 1.097000e-03; values[3] = 1.276000e-03; values[4] = 1.276000e-03; values[5] = 1.276000e-03; values[6] = 1.409000e-03; values[7] = 1.409000e-03; values[8] = 1.409000e-03; end
    DROP + 4: begin values[0] = 1.059000e-03; values[1] = 1.059000e-03; values[2] = 1.059000e-03; values[3] = 1.245000e-03; values[4] = 1.244000e-03; values[5] = 1.244000e-03; values[6] = 1.384000e-03; values[7] = 1.384000e-03; values[8] = 1.384000e-03; end
    DROP + 5: begin values[0] = 1.030000e-03; values[1] = 1.030000e-03; values[2] = 1.030000e-03; values[3] = 1.221000e-03; values[4] = 1.221000e-03; values[5] = 1.221000e-03; values[6] = 1.367000e-03; values[7] = 1.367000e-03; values[8] = 1.367000e-03; end
    DROP + 6: begin values[0] = 1.009000e-03; values[1] = 1.009000e-03; values[2] = 1.009000e-03; values[3] = 1.204000e-03; values[4] = 1.204000e-03; values[5] = 1.204000e-03; values[6] = 1.354000e-03; values[7] = 1.354000e-03; values[8] = 1.354000e-03; end
    DROP + 7: begin values[0] = 9.940000e-04; values[1] = 9.940000e-04; values[2] = 9.940000e-04; values[3] = 1.192000e-03; values[4] = 1.192000e-03; values[5] = 1.192000e-03; values[6] = 1.345000e-03; values[7] = 1.345000e-03; values[8] = 1.345000e-03; end
    DROP + 8: begin values[0] = 9.840000e-04; values[1] = 9.840000e-04; values[2] = 9.840000e-04; values[3] = 1.183000e-03; values[4] = 1.183000e-03; values[5] = 1.183000e-03; values[6] = 1.340000e-03; values[7] = 1.340000e-03; values[8] = 1.340000e-03; end
    DROP + 9: begin values[0] = 9.770000e-04; values[1] = 9.770000e-04; values[2] = 9.770000e-04; values[3] = 1.178000e-03; values[4] = 1.178000e-03; values[5] = 1.178000e-03; values[6] = 1.338000e-03; values[7] = 1.338000e-03; values[8] = 1.338000e-03; end
    DROP + 10: begin values[0] = 9.730000e-04; values[1] = 9.730000e-04; values[2] = 9.730000e-04; values[3] = 1.175000e-03; values[4] = 1.175000e-03; values[5] = 1.175000e-03; values[6] = 1.337000e-03; values[7] = 1.337000e-03; values[8] = 1.337000e-03; end
    DROP + 11: begin values[0] = 9.710000e-04; values[1] = 9.710000e-04; values[2] = 9.710000e-04; values[3] = 1.175000e-03; values[4] = 1.175000e-03; values[5] = 1.175000e-03; values[6] = 1.339000e-03; values[7] = 1.339000e-03; values[8] = 1.339000e-03; end
    default: return 0.0;
  endcase
  return values[point];
endfunction
