# Crossover raised by the extracted core

With the core extracted, the loop bench read 406 kHz at 1 uA at tt (clean-clone .ci/run), against 290 kHz from the same bench with the core's schematic and the same top level (both runs at tt, with NG, VREG and REFSS saved).
Splitting the loop gain at the saved nodes put the whole difference in the pass stage: NG to VREG is 0.520 with the extracted core and 0.354 with its schematic at 200 kHz and 1 uA (0.844 and 0.709 at 5 uA), while the amplifier, the pump and the divider agree within 4%.
NG sits 30 mV lower with the extracted core (1.051 V against 1.081 V at 1 uA), so the pass device carries more current and, near its threshold, more transconductance.
The extra current is the switching charge of the wiring that the extraction adds to the plates and the drivers' nodes; the input current with the 5 uA load rose from 23.0 uA (schematic core, the first in-session .ci/run) to 25.4 uA (extracted core), about 190 fF switched at 1.27 V and 10 MHz.
The share is largest at 1 uA, where the pump's own current is most of the pass device's, so the 1 uA crossover moves most; the 5 uA crossover moved from 561 to 647 kHz and the margins stay at 62 degrees or more.
