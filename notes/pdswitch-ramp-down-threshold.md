# VOUT above VDD after a supply collapse in PD: the tie's threshold

On a supply ramp-down in PD the macro's stress bench left VOUT 0.75 V above VDD at the end of the ramp at tt (review D3), and pdswitch's own bench left 0.30 to 0.48 V (doc/crossings.md).
The review read this as the tie losing its gate drive below about 0.8 V, because HOLD is a VDD-level signal.

The tie (pfet_g5v0d10v5 W=8 L=0.5, M13 of pdswitch) was then run alone with its gate held at VSS by a source, its source on 40 pF of cap_mim_m3_1 from 1.8 V and its drain on a supply that falls from 1.8 V to 0 V between 6 and 16 us (ngspice, one thread, kit sections tt, ss and ff at 27 C).
This deck is an analysis of the device, with an ideal gate drive on purpose, and is not a bench of the product.

| section | VDD / VOUT at 12 us | VOUT at 16 us (VDD 0 V) | VOUT at 40 us |
|---|---|---|---|
| tt | 0.72 / 0.93 V | 0.72 V | 0.56 V |
| ss | 0.72 / 0.98 V | 0.76 V | 0.60 V |
| ff | 0.72 / 0.88 V | 0.68 V | 0.52 V |

With a perfect gate drive the output is left at the same level, so the lost drive is not the cause: once VOUT itself is below the tie's threshold no MOS device can conduct, because VOUT is the highest voltage left in the macro and the largest gate drive that any device could get.
The 30 pC left on the output decays through junction and subthreshold leakage (0.16 V in the next 24 us at tt).
A resistive bleed would work at any level, but to discharge 40 pF within a 10 us ramp it would need about 100 kohm, which draws 18 uA in PD against 200 nA; the largest bleed inside the PD limit (about 18 Mohm) has a 0.7 ms time constant and only acts after the ramp, as the leakage does.

No change was made. The stress bench covers the ramp-down at every corner, and the datasheet states the residual level.
