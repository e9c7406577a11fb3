# Stack nodes of the kit's cells kicked below VSS

The stress bench at tt (schematic) gives 2.23 to 2.27 V across d-s of devices inside the kit's cells, against the 1.98 V limit.
A run that saved every internal node of the logic (stress bench at tt, with the kit's cells extracted from their layouts by signoff, parasitics = "c") put the worst case in the and3_1 that decodes the wake counter.
At 5.10 us its three inputs (wake_count_0 to 2) fall within 0.1 ns of each other, with both stack nodes of the NAND at VSS; the three gate edges couple 1.8 V into the isolated nodes, which fall to -0.45 V and recover through their junctions over tens of nanoseconds, while the NAND output sits at VDD, so X7 sees 2.25 V drain to source.
The same run with the kit's plain netlists (no junction areas) gave 2.27 V, so the missing areas of the kit's netlists are not the cause, and the extracted cells cost 1.6 times the CPU time in the ctrl bench (69.8 s against 43.0 s at tt, both while a CI run shared the machine), so the macro keeps the plain netlists.
The kick is the cells' own, about 0.45 V past a rail wherever several inputs of a stack switch together or a clock edge reaches an isolated latch node, so the fix is the logic's supply (see the pending row logic-rail): a rail of 1.5 V or less keeps the kicked nodes within 1.98 V of the other rail at ff_hot.
A Gray-code wake counter would remove the simultaneous edges at the decoder but not the kicks inside the flops and the clock gate, so it is not taken alone.
