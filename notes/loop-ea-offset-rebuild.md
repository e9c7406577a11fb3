# EA offset of the rebuilt amplifier

The ea_open bench with five mismatch samples at tt reads offsets of -10.6, -5.1, -4.5, -3.5 and -3.8 mV, a sigma of 2.9 mV against 2 mV, with a mean near -5.5 mV against -0.4 mV for the nominal device.
The input pair is 12/2 lvt (a small pair keeps the FB node's pole above 2 MHz with the divider's 0.62 Mohm) and the loads are 24/2 lvt (larger loads put the mirror pole inside the loop band, where 48/2 loads cost about 10 degrees of phase margin).
The ratio of tail current to Gm1 (about 0.37 V) multiplies every current mismatch, and it is set by the slew (2 uA into 0.9 pF) and the mid-band gain, so offset, slew and speed trade against one another.
The offset is left to the trim in this cut, and the mean shift of the samples has not been explained yet.
