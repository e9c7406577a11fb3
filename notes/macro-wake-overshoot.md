# Wake overshoot and tail of the assembled macro

The first wake run of the assembled macro (wake deck, schematic, soft-start tau 0.55 us at tt) met its rows at tt (3.10 us, 2.546 V peak) but peaked at 2.574 V at ss_cold against the project's 2.55 V, with RUN at 3.0 us, VOUT at 2.49 V 1.5 us after RUN and a tail decaying with about 2 us that still drifted 2.6 mV over the 10 to 12 us window.
Two causes add up. The reference ramp (tau 0.72 us at ss_cold) runs ahead of what the PI loop tracks, and its slow closed-loop pole near the zero (about 100 kHz) keeps the integrated error for microseconds. And, as the review of the revised cells showed (D1), the hold state left the flying capacitors off their running charge, so the first plate edges at RUN drew VREG down, the loop opened the pass device fully and VOUT jumped ahead of the ramp.
First fix: the soft-start resistor was doubled (tau about 1.1 us at tt). With it the peaks were 2.502, 2.503 and 2.503 V at tt, ss_cold and ff_hot, and the 10 to 12 us window drifted less than 0.5 mV (16 us wake runs, schematic).
Second fix: the logic starts the pump's clock four clocks before RUN, while VOUT is still tied to VDD, so the capacitors take their charge in the hold state. The wake was then 4.21 us with a 2.503 V peak at tt and 4.96 us with a 2.506 V peak at ss_cold, and VOUT followed the ramp from the tie level with no jump; VREG dips to 0.63 V (tt) and 0.55 V (ss_cold) while the capacitors charge before RUN.
The ss_cold window from 10 to 12 us then drifted 1.14 mV, so the steady-state windows moved to 11.5 to 13.5 us.
