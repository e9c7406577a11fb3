# EA systematic offset from the stage1 level

With lvt loads of 24/6 and 0.3 V across their degeneration, MIRROR sat at 0.875 V and STAGE1 at 1.15 V at balance, and the ea_open bench read a systematic offset of -5.2 mV at tt from the drain-voltage difference of the pair.
Sizing M13 alone to pull STAGE1 down gave -0.1 mV at tt but -192 mV at ss_cold, where the small M13 could no longer hold OUT near 1 V.
The loads are now 24/2 with about 0.1 V across their degeneration, M13 is 10/2 and the second stage has a fixed sink share (M37), so the balance holds across corners: -0.4, -1.3 and +0.6 mV at tt, ss_cold and ff_hot (ea_open, schematic).
Smaller loads also moved the mirror pole out of the loop band, which the mismatch pays for (see loop-ea-offset-rebuild.md).
