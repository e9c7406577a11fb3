# Driver keeper overpowers the first stage at ss_cold

At ss_cold the first cut of the drivers never switched: A1 hung near 0.65 V with CK low, the plates stayed put and VOUT fell at about 0.1 V/us. The cross-coupled keeper on A2/B2 (W = 0.42 um, L = 0.15 um) pulls B2 low and fights the first inverter through the always-on transmission gate. At -40 C on the slow corner the keeper wins over the 1 um PMOS of the first stage.

The keepers were lengthened to L = 1 um and the first inverter was widened to 1 um NMOS and 2 um PMOS. The plates then switch at every corner with a crossing skew of 0.05 ns or less.
