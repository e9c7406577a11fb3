# REFSS and FB short of the tap's level at RUN at ss_cold

In the wake deck at ss_cold (schematic, commit 4a0d42b, code 8, 5 uA), RUN rises 2.0 us after PD release. REFSS follows FB through the soft start's switch to within 0.8 mV up to RUN, but FB itself has not settled: at RUN both are at 0.695 V while the divider's tap at that TOP (1.569 V) is 0.753 V in an operating point, so REFSS is 57 mV short of the level that FB reaches about 10 ns after the switch opens (FB − REFSS is 11 mV 2 ns after RUN and 30 mV 12 ns after it). The error decays with a tail of about 1.2 us, from 208 mV 0.5 us after PD release to 125 mV at 1.0 us and 57 mV at 2.0 us.
The load that the soft start puts on FB causes the tail. In a transient of the divider behind pdswitch with TOP at 1.57 V (ss_cold, started from FB = REFSS = 0), FB is 1 mV short after 2 us with the divider alone or with the ea's inputs on it, and 39 mV short with the soft start on it (46 mV with both). The plan's C_ss of about 0.6 pF against the tap's 0.67 Mohm is a time constant of 0.4 to 0.5 us, so the resistance or capacitance behind the tail is larger than planned and has not been split yet. The plan also counted on RUN up to 3.8 us after PD release, but the counter runs alongside the bias start and RUN comes after 2.0 us.
The model bench's soft-start run cannot show this, because it starts from an operating point with FB driven at beta VDD and reads REFSS equal to FB at RUN (0.0006 mV short at ss_cold). Its time constants, with the same deck, are 1.155, 1.493 and 0.868 us at tt, ss_cold and ff_hot with R1 600 um long, and 0.552, 0.715 and 0.415 us with R1 290 um long.
No fix has been simulated yet. The candidates are a smaller C1 (with R1 lengthened to keep the soft start's time constant) and a check of the tap tree's resistance at ss_cold.

Commands: `signoff sim signoff/boost.toml wake --corner ss_cold --samples 0` (4.97 us, 2.505 V peak, 0.85 mV drift, 0 RUN falls), then its deck rerun with REFSS, FB, TOP, HOLD, RUN, VREG and NG saved (`ngspice -b run.sp`, same figures). The operating point and the transient of the tap with its loads were separate ngspice decks at ss_cold built from the same cells.
