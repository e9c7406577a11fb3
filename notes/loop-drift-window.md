# Loop bench window in the slow tail at ss_cold

The loop bench read its 1 uA tones over 12 to 22 us, on tones at harmonics of 100 kHz, and at ss_cold that window drifted 1.91 mV against the project's 1 mV (loop bench, in-session .ci/run, schematic).
A run that saved REFSS, NG, VREG and FB at ss_cold showed VOUT falling by about 0.4 mV/us across the window once the tones were fitted out, with REFSS within 0.6 mV of VREF, so the tail was the loop's own slow settling at 1 uA and -40 C and not the soft start.
A ten-microsecond window at 100 kHz puts the halves' centres 5 us apart, which turns that slope into about 2 mV.
The tones are now harmonics of 200 kHz (200 kHz to 2.6 MHz), read over 5 us windows from 16 to 21 us at 1 uA and from 27 to 32 us at 5 uA, after a step at 21 us; the run is 32 us instead of 38 us.
Crossover and margin are taken on parabolas in log frequency through the bracketing tones and the next, because tones an octave apart read the crossover up to 4% high by straight-line interpolation.
The loop bench then gave, with the core as schematic: tt 321 kHz and 64.0 degrees with 0.34 mV of drift, ss_cold 331 kHz and 64.3 degrees (70.2 degrees at 1 uA) with 0.64 mV.
With the core extracted (the clean-clone .ci/run at the end of this work): tt 406 kHz and 66.5 degrees with 0.30 mV, ss_cold 436 kHz and 65.6 degrees with 0.53 mV, ff_hot 419 kHz and 63.7 degrees with 0.13 mV.
At ss_cold the 1 uA margin read 58 degrees on the old tones and 70 degrees on the new ones; both tone sets are Fibonacci multiples of their base, so second-order products of two tones land on a third, and the two readings are not yet reconciled.
