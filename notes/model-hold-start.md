# Model wake slow from a start at the pump's equilibrium

Under the sign-off options with trtol=30 the model bench read a model wake of 5.955 us against 4.970 us on transistors at ss_cold (19.81% against the 20% row) and 4.655 against 4.205 us at tt (10.69%).
The model tied VOUT to VDD until RUN and started its loop from the pump's equilibrium, with no VREG of its own.
The macro run of the model bench, at tt and ss_cold with VREG, NG, FB, REFSS, HOLD, RUN and CK_RUN also saved (a run for this diagnosis, not committed), showed the hold loop idle for 0.65 us (tt) and 1.25 us (ss_cold) after PD release, then VREG falling at 1.5 to 2.5 V/us, undershooting its target and ringing.
VREG was about 1.1 V at RUN at tt, and it went from 0.54 to 1.24 V in the 0.2 us before RUN at ss_cold.
After RUN, VOUT rose from 1.83 to 2.0 V in 0.2 us at tt and from 1.57 to 2.20 V in 0.5 us at ss_cold, and FB ran up to 170 mV above REFSS at ss_cold.

The model now carries VREG at VDD in PD and, while HOLD is high, as a first-order response with a slew limit towards the hold loop's target.
From the first CK_RUN edge VOUT is pushed by the pump against the tie, and at RUN the loop's integral starts from the pump's current at that VREG and VOUT.
The delay, slew, time constant and target come from a new block run of the model bench: bias, ea, the drawn core with its clock stopped, pdswitch, divider, softstart and decap, from PD release with HOLD high for 8 us.
That run reproduces the macro's idle time and ringing before the pump starts.

The time constant was first read from VREG's crossings at a tenth and nine tenths of its way, with the fastest fall as the slew.
That gave 0.16 us at tt and 0.23 us at ss_cold, the model's VREG reached its target well before RUN, and the errors stayed at 11.9% (tt) and 17.8% (ss_cold), from the model alone with a 5 us hold run against the transistor wakes of the diagnosis run.
The time constant is now the one whose response has the same area between VREG and the target as the run, which counts the ringing above the target (0.48 us at tt, 0.60 us at ss_cold and 0.41 us at ff_hot).
This definition was chosen after the crossings had failed against the comparison, so it is a choice of measurement made with the result in view, although no constant in it is fitted to the macro's wake.

With these changes the model bench read 4.505 us against 4.204 us at tt (7.17%), 5.405 against 4.965 us at ss_cold (8.86%) and 3.705 against 3.523 us at ff_hot (5.17%), one signoff sim run at each corner.
The model does not reproduce the ringing itself, and at ss_cold its VOUT is 1.79 V at RUN against 1.57 V on transistors, whose VREG was low during the pump's four clocks.
