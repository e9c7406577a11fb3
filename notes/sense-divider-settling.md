# Divider FB settling

A divider cut with a 6 um x 6 um speed-up capacitor from TOP to FB settled to 1% of a 100 mV TOP step in 236 ns at tt and 319 ns at ss_cold (divider bench), over the 300 ns limit.
The string's own capacitance to substrate (about 0.75 fF a unit, 260 fF in all) forms a distributed RC line whose slowest mode is near 60 ns.
A speed-up capacitor larger than that line needs overshoots FB, and the excess then decays through the 600 kohm Thevenin resistance of the tap.
The earlier 4 um x 4 um capacitor undershot instead and settled in 167 ns at tt.
A 5 um x 5 um capacitor (about 54 fF) lands the initial jump within 1% of the final value, and with it FB settles in 7 ns at tt, 121 ns at ss_cold and 58 ns at ff_hot.
The optimum is narrow, so the capacitor must be swept again after a change of the FB load (20 fF assumed) or of the string geometry.
