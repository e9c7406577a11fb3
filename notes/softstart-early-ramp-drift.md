# REFSS from the output's level moves the wake's tail into the window at ss_cold

With C1 at 5 x 5 um and R1 at 0.35/1050, the soft start's time constant matched the present cell's (1.17 us at tt, 1.51 us at ss_cold), and REFSS started 12 mV above the tap's level at RUN instead of 57 mV short of it. The wake at ss_cold then peaked at 2.530 V and ended after 4.00 us instead of 4.96 us, but VOUT drifted 1.50 mV over the 11.5 to 13.5 us window against 1 mV (wake deck, schematic blocks with the extracted core). With R1 at 0.35/1200 (1.38 us at tt, 1.78 us at ss_cold) the drift was 1.27 mV.

The cause is the same loop tail. At 12 us FB is still about 2 mV above REFSS and that excess falls by about 1.2 mV a microsecond. With the present cell REFSS starts about 70 mV lower and is still rising about 0.75 mV a microsecond at 12 us, which offsets most of the fall (0.86 mV of drift). A ramp that starts at the output's level reaches VREF earlier, so nothing offsets the tail in the window.

Fix: C1 stays at 16 x 16 um. A slower ramp lowers the drift, but even at 1.78 us at ss_cold, slower than the present cell's 1.55 us, it left 1.27 mV, and it moves further from the plan's 0.55 us, so the trade is left to the loop's fix.
