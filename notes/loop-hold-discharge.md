# VREG not at VDD/2 by RUN

The pass device holds VREG at VDD in power down, so the pass-alone loop has to bring it down to VDD/2 after PD release, and with the pass off only the bleed can do that.
About 5.5 pF and a 1 uA bleed need some 5 us for 0.9 V, and the ea is biased only 0.5 to 1.3 us after PD release, so at RUN (3.5 us) VREG was still 0.95 V with NG at VDD, the amplifier was wound to its rail, and VOUT fell to 1.57 V and then overshot to 2.64 V (loop_core at tt, schematic, 4 uA bleed).
The bias itself was slowed by the ea: the three 16/16 tail devices put about 6 pF on IBN, and IBN_EA reached half its current only at RUN. The tail devices are now 8/8, and IBN settles 0.5 us after PD release at tt.
A 10 uA bleed discharged VREG in time but made the pass-alone loop ring, because its crossover scales with the pass current.
The bleed is back to about 1 uA and a copy of the second stage (M33, about 1/24 of M13) drives a pull-down on VREG (M34, M35) while HOLD is high. It carries tens of nA at the working point and some uA once STAGE1 falls to drive OUT high, so it acts only while the ea holds the pass off.
With it, VREG at RUN is 0.51 VDD at tt and ff_hot, and the wake of loop_core takes 3.87, 4.06 and 3.47 us with peaks of 2.511, 2.527 and 2.511 V at tt, ss_cold and ff_hot.
