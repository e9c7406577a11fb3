# Soft start at the plan's time constant overshoots at ss_cold

With C1 at 5 x 5 um and R1 at 0.35/550 (tau 0.55 us at tt, 0.71 us at ss_cold), the wake at ss_cold peaked at 2.656 V against 2.55 V and drifted 1.54 mV in its window against 1 mV (wake deck, schematic blocks with the extracted core).
With R1 at 0.35/730 (tau 0.76 us at tt, 0.98 us at ss_cold) it still peaked at 2.593 V and drifted 1.55 mV.

The cause is the loop's tail, not the soft start. After RUN, FB stays 40 to 90 mV above REFSS for several microseconds at ss_cold, because the loop's slow closed-loop pole near the nulling zero holds its tracking error, and the hold state leaves the ea away from its working point at RUN (the open item hold-ringing). VOUT is therefore 80 to 190 mV above REFSS/beta while REFSS rises, and a ramp that reaches VREF while that excess remains leaves it on the output.
The assembled macro showed the same with tau 0.55 us before (note "Wake overshoot and tail of the assembled macro"), which is why R1 was doubled then.

Fix: none inside the soft start. R1 stays at 0.69/600 (tau about 1.2 us at tt and 1.5 us at ss_cold). The plan's time constant needs a loop that settles its tracking error faster than the ramp, or a hold state that leaves the ea at its working point at RUN.
