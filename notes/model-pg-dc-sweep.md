# Power-good thresholds lost in a DC sweep

A DC sweep of VOUT up and then down through pdswitch, the divider and pgcomp read both thresholds at 2.3998 V at tt, with no hysteresis, and gmin stepping failed at three points; the comparator's state was not carried from point to point.
The model bench now ramps VOUT in a transient, at 0.1 V/us away from the thresholds and 5 mV/us within 15 mV of each, as the pg bench does more slowly, and reads 2.4020 V rising and 2.2961 V falling at tt.
