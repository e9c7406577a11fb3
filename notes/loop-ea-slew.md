# EA slew with the degenerated pair

The first ea cut, with R4 (about 1.6 Mohm) between the pair sources and nothing across it, slewed at about 0.5 V/us both ways at tt in the ea_open bench for a 0.6 V differential step.
Full steering of the 2 uA tail needs about I0 x R4 (1.6 V) between SOURCE_P and SOURCE_N, while the 1.2 V common mode leaves only 0.3 V to 0.5 V there, so the pair stays nearly linear and delivers Gm1 x dVin rather than the tail.
Two diode-connected nfet_01v8_lvt (M6, M7, 20/0.35) were placed across R4 and carry the rest of the tail once the source difference passes about 0.4 V.
Short lvt PMOS shunts steered better but their leakage at ff_hot raised Gm1 by up to six times, and larger shunts added enough capacitance across R4 to lift the gain above 1 MHz.
With M6 and M7 the slew is 2.7 V/us up and 1.5 V/us down at tt and about 0.85 V/us both ways at ss_cold, where STAGE1 cannot fall below SOURCE_P by enough to drive M13.
A step on FB alone (REFSS held at 1.2 V, FB 0.8 V to 1.6 V) still rises at only about 0.3 V/us at tt, because the source difference then stays below the shunt threshold.
