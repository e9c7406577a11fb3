# Power-good comparator delay

In the first pg run at tt, with VOUT ramped at 0.1 V/us, READY rose at 97.8% and fell at 90.4% of 2.50 V, both outside their bounds.
The comparator's delay near its threshold was about 0.5 us.
Its input pair had a regular-threshold PMOS mirror load of W = 2 um, L = 8 um, whose 1.1 V gate voltage left the pair's drains about 0.1 V above the tail, so the first stage had a gain near 90 and a large slow mirror node.
The load was changed to pfet_01v8_lvt of W = 4 um, L = 4 um and the tail was doubled to 0.5 uA.
The remaining delay still moved the thresholds by about 0.1% at 5 mV/us, so the bench now ramps at 0.75 mV/us within 1.2% of 2.50 V of each threshold and at 0.1 V/us elsewhere.
Halving the slow rate from 1.5 to 0.75 mV/us moved each threshold by 0.017%, which puts the delay error at 0.75 mV/us near 0.03%.
The final run gave 95.97% and 91.75% at tt, and the comparator alone has an input offset sigma of about 1.1 mV (12 seeds, DC sweep).
