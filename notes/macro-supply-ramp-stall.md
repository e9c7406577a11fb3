# Supply ramp from 0 V stalls the macro

The first macro runs ramped VDD from 0 V to 1.8 V in 1 us with PD high. At tt the regulate deck
crawled through femtosecond steps from the end of the ramp onwards and reached 1.2 us of 12 us
after ten minutes. A deck holding only the pass device, the drivers, the doubler and the decap
(CK low, NG at VDD) reproduced it: 0.6 us of the ramp did not finish in four minutes.

Removing either of the doubler's two deep n-well diodes (p-well to deep n-well, deep n-well to
substrate) made the same ramp finish in under a second, and so did a steady supply with both in
place. A slower ramp (10 us), trapezoidal integration, a larger gmin and a ramp from 0.2 V all
still stalled.

The diodes stay in the doubler, because they are the subject of a review finding. The macro decks
start from the PD operating point with the supply already up, which is the state that a ramp
reaches (VOUT tied to VDD, VREG held at VDD by the pass device). The power-up ramp itself is not
simulated and is listed as open. The diode model's series resistance also makes current noise
(see the pump notes), so the sign-off configuration sets a 1 nA current tolerance and the deep
n-well tie reaches VDD through an estimated 100 ohm.

While the cause was still unknown, the stall was first put down to the doubler floating with VREG
undriven in power-down. That led to the amplifier's HOLD pin: PD now pulls NG low (pass device on,
VREG at VDD, as the plan of record has it) and HOLD pulls NG high only from PD release until RUN.
The change was kept because it gives power-down a defined state with the plates resolved.
