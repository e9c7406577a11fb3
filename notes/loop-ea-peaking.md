# EA peaking near 1.5 MHz

After the junction areas were added to the scratch netlist, the ea response peaked to a gain of 3.7 near 1.8 MHz at ss_cold and 1.8 at tt.
The local loop around M13 through Rz (1.5 Mohm) has a second pole at Rz x C(STAGE1), about 2 MHz with some 50 fF at STAGE1, below its own crossover near gm13/1 pF.
A small MiM C2 (6 um x 6 um, about 70 fF) across Rz damps that loop and rolls the mid-band gain off near 1 MHz.
With it the gain at 1 MHz is 0.94 at tt with no peak, and a mild rise to about 1.4 at 1 MHz remains at ss_cold.
C2 is a third knob beside Rz and Cc when the loop is tuned.
