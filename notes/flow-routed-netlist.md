# Routed logic apart from the simulated netlist

The block that the stock OpenROAD flow routed was not the netlist that the macro's benches simulate.
The flow ran its own synthesis of `rtl/ctrl.sv`, which built the wake counter from four half adders, four inverters and a nor2b_4 where the project's synthesis has xor2, and3, a21oi and nor gates.
It then added 7 port buffers, 22 clock buffers (12 of them a delay chain that balanced the clock gates against the flops) and 3 hold buffers, and it replaced the tie cell with one of its own.
Counted by cell name, the routed netlist held 41 cells that the simulated one did not, and lacked 9 of its cells (50 in all, `signoff sim signoff/boost.toml flow` on commit a453c96, read again by the flow bench's cell count).
That run gave a worst setup slack of 4.990 ns and a worst hold slack of 0.153 ns.

The flow now takes the project's gate netlist as its synthesis result and runs with no port buffering, no tie split, no timing repair after the clock tree stage and after global routing.
The clock tree builder is told to skip the clock root `CLK` before it runs, which leaves it no clock net to buffer.
The flow bench counts the logic cells of both netlists by name, with tap, fill, decap and antenna cells left out, and prints the difference as `extra_cells` (row flow_cells, at most 0).
With these settings the routed block contains the 27 simulated cells and no other logic cell, with a worst setup slack of 8.361 ns and a worst hold slack of 0.005 ns, both at the slow corner (`signoff sim signoff/boost.toml flow logic` on commit 24e9a23).

A first try kept the repair after the clock tree stage with its hold target of 0.1 ns.
It inserted one dlygate4sd3_1 on `reset_sync[1]`, whose removal check on the counter's resets had 0.073 ns at the slow corner with placement parasitics, so the repair steps are now skipped and the hold target was removed.
The 5 ps that remain after routing are the removal check of the counter flops, whose resets are released by `reset_sync[1]` on the same `wake_clock` edge that clocks them.
A timing run by hand on the routed database gave 3 ps with that flop as dfrtp_2, and 27 ps (fast corner) with dfrtp_4, and neither is adopted.
Releasing the counter's resets on the falling edge would give about half a clock period of margin, but it moves the wake by half a clock and needs the macro's transistor runs again.
