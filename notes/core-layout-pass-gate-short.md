# Pass gate shorted to VDD in the first core layout

The first extraction of the core failed LVS with the ports NG and VDD shorted. The kit's generator
draws a two-finger pfet_01v8 with a gate contact below the left finger and another above the right
finger, even with its top and bottom contacts turned off. The right source's metal1, run straight up
to the deep n-well ring's tap, touched the upper gate contact, so the pass device's gate sat on its
own source.

The right source now leaves sideways before it rises, the two fingers are joined by poly below the
diffusion, and NG lands on the lower contact. The upper contact's metal1 is then an island of
0.067 um², under the 0.083 um² minimum area, and is extended to 0.115 um². The via1 that takes NG to
metal2 first sat on a 0.23 um wide wire, too narrow for the via enclosures, and has its own pads.
