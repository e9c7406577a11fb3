# EA offset

The ea_open bench with five mismatch samples gives an offset sigma of 3.1 mV at tt, 3.4 mV at ss_cold and 2.8 mV at ff_hot, against a 2 mV budget.
With Itail/Gm1 near 2 V, a relative current error of the load or the tails appears at the input multiplied by about 1 V, so the mirrors would need to match to about 0.1%.
The loads must be pfet_01v8_lvt (Avt about 11 mV um) because pfet_01v8 needs about 1 V of source-gate voltage at 1 uA, and the 1.62 V supply with a 1.2 V common mode leaves room for only about 0.2 V of source degeneration.
In scratch runs of 16 samples at tt, 64/4 loads gave 3.6 mV and 96/6 loads 2.5 mV, with 200 kohm res_high_po degeneration on the loads and 16/16 tails over about 300 kohm.
Larger loads lower the mirror pole into the loop band (the 300 kHz gain fell from 1.41 to 1.17 between 64/4 and 96/6), so the remaining offset is left to the trim.
