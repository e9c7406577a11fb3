# Logic rail from a native follower, rejected at review

First recorded attempt at the overstress row on the logic: the kit's cells of ctrl were to run on a rail VL made from VREF by a native NMOS follower (nfet_03v3_nvt, about 5 pF on VL), with level shifters on VDD for RUN, HOLD and READY.
The review of the change (see the design review, "Proposed logic rail") showed with ngspice runs of the kit's cells that the follower gives 0.96 to 1.00 V at ss_cold under clocking current, where the hvt PMOS of the cells (threshold 1.03 V at ss and -40 C) stop the counter, and 1.39 to 1.49 V in PD at ff_hot, where a kicked stack node is again near 1.98 V.
It also showed that VDD-level inputs into the VL cells and an uncascoded shifter each put 2.0 to 2.1 V across a device at ff_hot.
The change was not built. A second attempt needs a regulated VL between about 1.28 and 1.5 V at every corner and current, the inputs brought down to VL before any kit cell, and cascoded shifters sized at the lowest VL.
