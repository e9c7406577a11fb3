# Power-down switch input edges past the rails

The first pdswitch with a HOLD level shifter printed vmax_v = 1.856 V at tt (pdswitch bench), above the 1.8 V supply.
At the PD entry PD_B rose 56 mV above VDD while PD rose, and at the PD release PD fell 13 mV below VSS, so the 1.8 V inverter on PD saw more than VDD between two terminals.
The PD_B overshoot is the input edge coupled through the inverter's own gate-drain capacitance into a node of a few femtofarads.
The PD undershoot comes from the level shifter: GATE_TOP falls by VDD when PD falls, its PMOS channel pulls TOP_OFF below VSS, and TOP_OFF couples into PD through the gate-drain capacitance of the pull-down that PD drives.
MOS capacitors of about 70 fF were added on PD_B and HOLD_B, g5v0d10v5 MOS capacitors of about 10 fF on TOP_OFF and TIE_OFF, and the inverters' PMOS was made 1 um wide and 0.15 um long.
The bench also drives PD and HOLD through 2 kohm, the order of a logic output, in place of 10 kohm.
With these changes the figure is 1.805 V at tt and 1.982 V at ff_hot, where VDD is 1.98 V, so a residual overshoot of about 2 mV remains during the input edges.
