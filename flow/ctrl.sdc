create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and macro wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# PD, BIAS_OK and PG are asynchronous to CLK and each enters through a synchroniser, so their
# paths get a bound in place of a clocked budget, and no hold check
set asynchronous [get_ports {PD BIAS_OK PG}]
set_max_delay 10 -from $asynchronous -ignore_clock_latency
set_false_path -hold -from $asynchronous

# RUN, HOLD and READY drive analog blocks that sample nothing, so they get a bound rather than an
# output delay, which would also be charged against the 10 ns bound from BIAS_OK through their gates
set_max_delay 20 -to [get_ports {RUN HOLD READY}]
