# Deep n-well diodes taken out of the simulated doubler

With the kit's p-well/deep n-well and deep n-well/substrate diodes in the doubler, a 2 us macro run
(PD, then wake) did not finish in 4.5 minutes at tt, and a 12 us regulate run aborted after 13
minutes with "timestep too small" on the ground source's current, 0.29 us after PD release. With
only the p-well diode left the 2 us run was still unfinished after 4.5 minutes. With neither, the
same 2 us took 69 s, and 5 us with the pump running took 86 s.

The model's series resistance is divided by the area in square micrometres (see the pump notes), so
its conductance is near 4e10 S and rounding noise becomes microamperes of current. A current
tolerance of 1 nA and 100 ohm in the deep n-well tie were not enough in the whole macro.

The two diodes were removed from the doubler's schematic so that the macro can be simulated. The
deep n-well stays tied to VDD in the design. Nothing in the run now shows the p-well junction
forward-biasing, so that part of the stress coverage is open and listed.
