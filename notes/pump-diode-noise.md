# Well diode series resistance corrupts the pump testbenches

The first runs of `benches/pump.sp` at tt aborted with "timestep too small" at random times in the flat part of a half-cycle, naming `vdd#branch`, `vck#branch` or `vsense#branch`. The failure went away when the p-well/DNW diode of the doubler was removed or replaced by a plain capacitor, and again when its series resistance was set to zero in a private copy of the model.

The cause is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` model, whose `rs = 900e-12` is divided by an area given in square micrometres. With the drawn well (40 um2) the series conductance is about 4e10 S, so one rounding step of the anode voltage (VREG near 1.27 V) is worth about 10 uA. A DC sweep of the diode alone shows its current in steps of 4 to 20 uA, with the wrong sign in forward bias. The DNW/substrate diode has the same resistance but its anode is on ground, where the rounding step is negligible.

Gear integration with `abstol=1e-9`, a 100 ohm deep n-well tie and a 0 V source in the doubler's VREG pin kept the pump testbench from aborting, and the current tolerance alone brought a 4 us ss_cold run from about 200 000 to 51 000 time points. The rounding error does not average out, however. With the same pass gate voltage, a zero-resistance copy of the diode moved VREG from 1.275 V to 1.322 V at tt and from 1.280 V to 1.217 V at ff_hot, which is a spurious current of about 3 uA into or out of VREG.

The two diodes have since been taken out of the doubler's schematic so that the macro can be simulated, and the deep n-well stays tied to VDD in the design. The pump testbenches no longer need the workarounds and run with the default integration. The pass gate voltages in them were found again without the diodes.
