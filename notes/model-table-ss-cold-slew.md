# Amplifier slew at ss, -40 C and 1.62 V in the model's table

The model's ss table (`make model-tables`, commit 77fe007, schematic ea on the extracted core's pass gate) gives the amplifier's slew for 0.3 V steps of FB about REFSS as 0.66 V/us at -40 C and 1.62 V, the ss_cold corner, and 12.6 to 21.6 V/us at every other point of the table, 15.2 V/us at -40 C and 1.8 V among them.
The same 0.66 V/us is in the model bench's output at ss_cold in CI, and it is below the plan's 1 V/us for NG at every corner; the ea_open bench read about 0.85 V/us at ss_cold (note "EA slew with the degenerated pair").
The drop is therefore a cliff between 1.62 and 1.8 V at -40 C, which the model's linear read between the two points turns into a slope, so the model's slew at ss between 1.62 and 1.8 V and below 27 C is not a measured figure.
No run inside the amplifier was made for this note, and the earlier note names the cause at ss_cold as STAGE1, which cannot fall below SOURCE_P by enough to drive M13.
The amplifier is not changed here. The wake at ss_cold still meets its rows on transistors, and the model's wake there is within 8.86% of it (model bench, in-session run on commit 77fe007).
A point at 1.7 V in the ss table, or a sweep of the slew against supply at -40 C, would show where the cliff sits.
