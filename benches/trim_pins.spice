* static trim pins at the code set by trim0..trim3
vtrim0 trim0_source 0 {trim0 * vdd}
vtrim1 trim1_source 0 {trim1 * vdd}
vtrim2 trim2_source 0 {trim2 * vdd}
vtrim3 trim3_source 0 {trim3 * vdd}
