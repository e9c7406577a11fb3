# False operating point of the divider in power-down

The wake deck at ff_hot (schematic, after the logic change that starts the pump before RUN) started from an operating point with VOUT at 0.87 V in power-down, READY above VDD and the divider's nodes between -400 V and +44 V (run log of that deck), so nothing that followed meant anything.
In power-down pdswitch opens TOP, so the string hangs from VSS with only off switches at its top, and the kit's res_xhigh_po body resistance falls with the voltage across it and turns negative near 50 V on a short segment; a Newton step that overshoots finds a root there.
The same netlist had converged at ff_hot before the logic changed, and the first attempts to take power-down currents had already hit the same model ("out of range for ^"), so the root is found or missed by chance.
Neither nodesets (ignored under noopiter), source stepping nor the default operating-point sequence found the right point for that deck.
pdswitch now holds TOP at VSS in power-down with a 5 V NMOS (M20), so the string carries no voltage there; the same operating point is then right at tt, ss_cold and ff_hot and over five mismatch samples at tt and ff_hot (TOP within 11 uV of VSS, VOUT at VDD).
