# Pass-alone loop rings at ss_cold

While HOLD is high the loop is the ea, the pass and the 5.5 pF of VREG. Its crossover is about Gm1 x Rz x 0.96 x gm(pass) / (2 pi C(VREG)), several MHz at 1 uA of pass current, where the ea's own second poles and slew limits act, so it does not settle cleanly.
At tt VREG is 0.93 to 1.01 V in the 0.5 us before RUN (0.9 V aimed) and 0.925 V at RUN, and at ff_hot 1.01 to 1.03 V (0.99 V aimed). At ss_cold (loop_core, schematic) it swings between 0.77 and 1.2 V with NG between 0.52 and 1.61 V in the 0.5 us before RUN at 3.5 us, and with RUN at 4.8 us it is still moving (0.83 V against 0.78 V).
With a pull-down eight times M33 VREG swung from VSS to VDD at ss_cold, so M35 is now twice M33.
The wake still passes at ss_cold (peak 2.527 V with RUN at 3.5 us, 2.498 V with RUN at 4.8 us), but the plan's premise that NG and the first stage sit at their working points at RUN does not hold there.
A switched extra degeneration that lowered Gm1 by four during HOLD made the loop slower and left VREG at 0.72 VDD at RUN at tt, so it was removed. This case is open.
