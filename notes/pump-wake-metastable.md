# Wake testbench stalls at the latch's balance point

The first `benches/pump_wake.sp` set only VOUT = VDD and VREG = 0 as initial conditions. The operating point then put N1 and N2 both at 0.86 V, the balance point of the cross-coupled switches, and ngspice spent more than 20 minutes on the first 0.3 us. In power-down the latch is resolved, because the drivers hold BP1 low and BP2 high and VOUT is tied to VDD. The testbench therefore starts with N1 = 0 and N2 = VDD, and the same 0.3 us then takes 3000 time points.
