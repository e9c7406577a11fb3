# Logic outputs too slow at ss_cold

The first run of the ctrl transistor bench (benches/ctrl.py, schematic, method=gear reltol=1e-4) passed at tt and ff_hot but found HOLD falling 3.16 ns after the clock edge that raised RUN at ss_cold, against the bench's 3 ns window.
Synthesis had mapped RUN to sky130_fd_sc_hd__and2_0 and made HOLD from RUN through a clkinv_1, each loaded by 30 fF of macro wire, so HOLD carried two weak stages after the counter's flop.
RUN, HOLD and READY are now placed in the RTL as kit cells sized for the wire: RUN by and2_2, HOLD by nand2_2 from the same two inputs, READY by and3_1.
The same bench then gave HOLD 1.53 to 1.78 ns and RUN 1.59 to 1.99 ns after their causes at ss_cold, with no edge error at any corner.
