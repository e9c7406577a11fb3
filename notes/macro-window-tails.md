# Windows inside the loop's slow tail

The loop's slow closed-loop pole near its PI zero (a tail of about 2 us) put two windows of the first corner runs inside a transient, which their drift rows caught.
The loop bench's 5 uA window started 2 us after the 1 to 5 uA step and drifted 4.11 mV at tt (loop deck, schematic), while its 1 uA window drifted 0.38 mV; the 5 uA window now runs from 28 to 38 us, 6 us after the step.
The trim bench's window after the 1.62 to 1.98 V supply step started 2.5 us after the step and drifted 1.34 mV at -40 C and 1.41 mV at 85 C (trim bench at tt, schematic); the step now ends at 11.5 us and the window runs from 16 to 17.5 us.
The loop bench's first runs also read the tones while the wake's tail was still falling at 1 uA and with 2 mV tones that drove the loop out of its small-signal range (see notes/loop-tone-windows.md); the bench now injects 1 mV tones from 12 us.
