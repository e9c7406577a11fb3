# Model wake 29% slow with a first-order loop

The first model bench at tt read a model wake of 5.46 us against 4.22 us on transistors, a 29% error against 20%.
The model's loop followed REFSS / beta with a first-order lag, and its soft-start time constant (1.28 us) came from a bench that loaded REFSS with a gate whose source was held.
A diagnostic macro run at tt with REFSS, FB, VREG and NG saved showed REFSS charging with about 1.15 us, and FB running 17 to 36 mV above REFSS for 3 us after RUN, so VOUT led REFSS / beta instead of lagging it.
That lead is what a loop with an integrator at crossover and the amplifier's nulling zero below it gives for an exponential reference: the error is about the reference's second derivative over wc wz, about 27 mV of FB at 1 us after RUN at tt, against 24 mV seen.
The model's loop is now proportional plus integral on the error, with the crossover from the amplifier's mid-band gain and the pass device's transconductance, and the zero from the amplifier's gain at 10 kHz and 500 kHz; the soft-start bench loads REFSS with the ea itself, both inputs on REFSS, as when the loop tracks it (1.16 us at tt).
The tt model bench then read 4.66 us against 4.21 us, an error of 10.7%.
