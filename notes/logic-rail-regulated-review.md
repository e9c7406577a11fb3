# Regulated logic rail, rejected at its review

Second recorded attempt at the overstress row on the logic (the first: "Logic rail from a native follower, rejected at review").
The proposal gave ctrl's kit cells a rail VL of 1.28 to 1.50 V, aimed at 1.40 V, from a pfet_01v8 pass device driven by a single-stage OTA (VREF against 6/7 of VL, 0.3 uA tail from a new bias output), with 10 pF of MOS capacitance on VL and a native follower from VREF holding VL in PD.
CLK, PD, PG and BIAS_OK were to come down to VL through cross-coupled shifters with thick-oxide pull-downs, and RUN, HOLD and READY to go up to VDD the same way, with cross-coupled PMOS on VDD; CK_RUN was to stay at VL level into the drivers on VREG.

A reviewer with no part in it ran the kit's devices and cells with a ctrl stand-in at the three corners (the design review, "Proposed regulated logic rail").
Three serious faults came out:

- The CLK shifter toggles in PD because it sits ahead of ctrl's clock gate, and PD current with the clock running is 315 nA at tt against 200 nA.
- The rail oscillates at 3.3 to 4.2 MHz, because the OTA's output at the pass gate is a second high-impedance pole and 10 pF on VL does not dominate it (phase margin 3 to -36 degrees from 0 to 50 uA at tt and ff_hot).
- The up-shifter's pull-down drain is kicked about 0.5 V below VSS by its own gate's edge and drives the gate of a 1.8 V inverter on VDD: 2.28 V at tt and 2.48 V at ff_hot.

In PD at ss_cold the follower held VL at 1.17 V, below the proposal's floor, although the state held.
In the clocked run VL stayed within 1.385 to 1.440 V at every corner and the shifters switched, so the rail's window itself was reached.

The change was not built. The next attempt takes the review's fixes: CLK stopped by PD in a thick-oxide gate on VDD before any shifter, Miller compensation from the pass gate to VL with a loop row for the rail, thick-oxide devices for every gate that a shifter's VDD-swinging node drives, a PD floor that a bench shows to hold state with VL at 1.28 V or more before the first clock after reset, and a pass device whose off leakage at ff_hot stays below the cells' own.
