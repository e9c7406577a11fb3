# Wake overshoot from the slow PI tail

With Cc at 1.15 pF and Rz at 1.65 Mohm (zero near 84 kHz) the loop had 57 to 67 degrees of phase margin, but its slow closed-loop pole near the zero (a 1.9 us tail) kept FB 40 to 60 mV above REFSS for 2 us after the REFSS ramp, and loop_core at ss_cold peaked at 2.5625 V with 11.8 mV of drift in its 8 to 10 us window (schematic).
Cc at 0.8 pF removed the overshoot (2.507 V) but cut the phase margin to 41 to 47 degrees at tt and ss_cold.
Cc is now about 0.9 pF with Rz at 1.8 Mohm (zero near 100 kHz): the wake peaks at 2.511 to 2.527 V, and the phase margin is 57 to 64 degrees.
