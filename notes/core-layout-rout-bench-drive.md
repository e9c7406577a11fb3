# Output resistance bench and the pass device's drive

The first output resistance bench held NG at the open-loop pump bench's value for 5 uA and stepped
the load to 25 uA. At tt VREG fell to 0.79 V and VOUT below 0 V, because the pass device runs in
saturation and its current is set by its gate drive. At ss_cold the
pump also could not carry 25 uA with VREG near 1.15 V, and the drop below 2 VREG kept rising
(0.32 V, then 0.41 V, 8 us apart).

The bench now steps NG with the load, between 5 uA and 15 uA, so that VREG stays near 1.27 V at both
levels. The level matters because the switches' resistance follows VREG. At ss_cold and 15 uA the
drop was 66 mV at VREG = 1.48 V and 89 mV at 1.27 V on the schematic.

The NG values were first found on the schematic. On the extracted core VREG then sat 0.1 V lower and
was still falling in the read window, with 1.5 mV of drift at ss_cold. The values were found again on
the extracted core and each level was lengthened to 20 us. The drift is now below 0.1 mV at every
corner.
