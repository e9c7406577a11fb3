# Bias start-up

The first start-up branch used a weak pfet_01v8 pull-up (0.42/20) on START, cut off by BIAS_OK once the core ran.
The pull-up still drew about 0.5 uA before the cut, and the long devices on the high-impedance START_UP node left a slow tail of several tens of microseconds in the output currents at tt.
The pull-up was replaced by a MiM capacitor C1 from PD_B to START, which lifts START at power-down release and along the supply ramp, so start-up draws no static current.
The kick device M8 first used nfet_01v8 (0.42/20), and at ss_cold the operating point of the ramp case, with the supply at zero, failed with NaN node voltages for every nfet_01v8 length from 4 um to 20 um.
An nfet_01v8_lvt of the same size converges.
C1 at 5 um x 5 um gave no overshoot but took 2.3 us at ss_cold, and 6.5 um x 6.5 um starts in 0.45 us at tt and 1.23 us at ss_cold with an overshoot of about 64% at tt, lasting a few hundred nanoseconds.
