# Loop gain from tones in a transient window

Three things spoiled the loop gain read from tones between FB and the ea's plus input.
At 1 uA the wake's slow tail is still falling at 10 to 20 us (VOUT 10 mV high at 9 us, decaying with about 1.5 us), and its leakage into the tone bins read |T| between 0.6 and 1 at 100 kHz at tt. A load step inside the run does the same to the following window.
At 1.3 MHz the injected tone reaches FB directly through the input capacitance of the pair, because FB is a 0.62 Mohm node, so FB/VOUT read 3 instead of 0.48 with the first cut's 40/2 pair.
2 mV tones at 1 uA drive the loop out of its small-signal range, while 0.5 mV tones sit near the residue of the tail.
The loop figures in this cut come from one run per load, tones of 1 mV, and a window of 22 to 32 us.
