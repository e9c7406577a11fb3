# Well diode series resistance stalls the pump testbench

The first runs of `benches/pump.sp` at tt aborted with "timestep too small" at random times in the flat part of a half-cycle, naming `vdd#branch`, `vck#branch` or `vsense#branch`. The failure went away when the p-well/DNW diode of the doubler was removed or replaced by a plain capacitor, and again when its series resistance was set to zero in a private copy of the model.

The cause is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` model, whose `rs = 900e-12` is divided by an area given in square micrometres. With the drawn well (40 um2) the series conductance is about 4e10 S, so the rounding error of the anode voltage (VREG near 1.27 V) turns into a current noise of about 10 uA. The convergence check on the VDD source current never passes, and later runs crawl through long stretches of femtosecond steps.

The diodes keep their drawn area and perimeter. The testbenches use gear integration with `abstol=1e-9` and feed the doubler's VDD pin (the DNW tie) through 100 ohm. The current tolerance alone brought a 4 us ss_cold run from about 200 000 to 51 000 time points. A top-level testbench that contains the doubler needs the same treatment. A current sensed in series with the doubler's VREG pin carries this noise, so averages over that branch are only good to about a microampere.
