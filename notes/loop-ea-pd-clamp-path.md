# Power-down current through the ea's source clamp

The first whole-macro ipd run of the revised cells read 396.5 nA at tt (ipd bench, schematic) against the 200 nA limit, almost all of it drawn by the ea.
A 3 us power-down run with a zero-volt source in each block's VDD pin and the ea's device currents saved showed 360 nA through M17, M4 and M32: in power down HOLD is high, so the tap holds the plus input at VDD, M17 pulls STAGE1 to VDD, and M4 passes current from STAGE1 into the pair's sources, from which the clamp M32 feeds REFSS, FB and the divider to VSS.
The clamps are needed only after PD release, while the tails are still off, so each now has a switch in series (M38, M39) that PD opens.
The same ipd run then read 39.4 nA.
The block's own bench had not shown this because it held HOLD low in power down.
A first attempt to take those currents failed in the operating point with "out of range for ^" in the kit's resistor model, and converged only with `rshunt=1e12` added to that debug run; the kit resistor's false solutions are therefore a hazard of every power-down start (see also notes/sense-divider-resistor-divergence.md).
