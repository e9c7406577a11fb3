# The sign-off run's time against the plan's 30 minutes and 200 CPU-minutes

Three changes have cut the cost of a macro run, each recorded in its own note.

| attempt | change | effect | note |
|---|---|---|---|
| 1 | divider of 21 kit resistors with a tap tree, 25 logic cells | 24% of the first cut's CPU time on the same 6 us deck | "Simulation cost of the revised macro against the first cut" |
| 2 | truncation tolerance 30 instead of the default, other solver options measured | 408 against 515 CPU-s for the 13.5 us regulate deck at tt | "Macro run cost and the truncation tolerance" |
| 3 | one shared run per corner and sample for regulate, ripple, iq, wake and the trim bench's centre code | 31 runs instead of about 47 | the same note, last section |

The clean-clone run of commit 87e3e43, alone on this 8-core machine, still took 90 minutes and 555 CPU-minutes.
The clean-clone run of commit 5a48345 took 45 minutes (2712 s) and 262 CPU-minutes on another 8-core machine, which ran the shared 13.5 us regulate deck at tt (the run's own deck, `ngspice -b` on one thread under `/usr/bin/time`) in 233 CPU-s against the 408 CPU-s measured for that deck before, so the drop comes from the machine and not from the design; both runs miss the budget.

## Why the budget is out of reach with this loop

The plan's own list of simulated time (regulate, four trim runs, ripple, wake, load, iq, stress and two loop runs at each corner, five samples for regulate and trim, and the loop fault's reruns) adds up to about 890 us of macro, not the 500 us that its CI line quotes.
200 CPU-minutes over 890 us allows 13.5 CPU-s per us of macro.
One macro run alone on the machine costs about 23 CPU-s per us under trtol=30, and about 39 CPU-s per us when eight run together, as they do in CI (the shared runs of that clean-clone run: about 19400 CPU-s for about 500 us); the time points of a deck do not change with the load on the machine, so the difference is the cost of each point.

The cost per us follows the time points: 1120 accepted points per us at tt, about 56 for each of the 20 clock edges per us of the 10 MHz clock, which the pump's drivers and the logic both follow; device evaluation takes three quarters of the CPU time, and the logic's kit cells are 412 of the macro's 627 transistors.
A coarser step around the edges (trtol=50 and above) made the wake counter lose a clock (notes "Wake counter miscount under trtol=50 off the corners" and "Macro run cost and the truncation tolerance"), and the bypass option saved 6%.
Halving the cost per us would therefore need half the time points per clock edge, which the counter does not tolerate, or half the evaluated devices, which the kit's cells fix.

The simulated time itself is set by the loop's slow closed-loop pole near its PI zero (Cc about 0.9 pF, Rz 1.8 Mohm, zero near 100 kHz, a tail of about 1.6 us): every steady-state window has to wait several tail lengths after the wake or a supply step before its drift is under 1 mV (notes "Wake overshoot from the slow PI tail" and "Loop bench window in the slow tail at ss_cold").
The zero sits at a quarter of the crossover because the output pole (about 10 kohm of pump resistance on 40 pF, near 400 kHz) is close to crossover; moving it up shortens the tail but costs phase margin (Cc at 0.8 pF gave 41 to 47 degrees against the 60 designed).

With this loop and the kit's cells the run cannot reach 200 CPU-minutes, so the item stays pending as out of reach, with its best figure.
