# Kit resistor divergence at the power-good taps

In the pg bench at tt with the first rebuilt string, whose short segments were 1 um wide and 1.2 to 3.7 um long, fall_pct read 92.73% against 91.98% for the same deck run without the sign-off's ngspice settings.
At the comparator's falling edge TAP96 jumped to 8.86 V and TAP92 to 2.43 V for one time point, so OUT fell early, at 2.318 V.
The kit's res_xhigh_po body resistance falls with the voltage across it and turns negative at about 9 V across a 1.2 um segment, and the solver stepped into that branch while the comparator's tap switches kicked the bare taps by about 30 mV.
Widening the short segments to 2 um, which makes them about twice as long, cured the tt run, but at ss_cold the string then locked into a false state at the comparator's rising edge, with TAP96 at 13.7 V and TAP92 at 2.38 V for the rest of the run, so the falling threshold was never found.
The taps for the comparator are now filtered inside the divider: a 500 kohm segment from the string to each port and about 100 fF from the port to TOP and to VSS, the two capacitors splitting TOP in the tap's own ratio so that the port follows a TOP step without loading the string.
With the filters the pg bench reads 96.0% and 91.98% at tt and ss_cold and the taps stay within their normal range.
The comparator's output still toggles two or three times within 30 ns at each threshold, because its high-impedance second stage is at its switching point when the tap switches move, so the bench takes the falling threshold after VOUT has reached its top, and READY must not be taken from PG without the synchroniser.
