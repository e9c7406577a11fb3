# REFSS and FB short of the tap's level at RUN at ss_cold

In the wake deck at ss_cold (schematic, commit 4a0d42b, code 8, 5 uA), RUN rises 2.0 us after PD release. REFSS follows FB through the soft start's switch to within 0.8 mV up to RUN, but FB itself has not settled: at RUN both are at 0.695 V while the divider's tap at that TOP (1.569 V) is 0.753 V in an operating point, so REFSS is 57 mV short of the level that FB reaches about 10 ns after the switch opens (FB − REFSS is 11 mV 2 ns after RUN and 30 mV 12 ns after it). The error decays with a tail of about 1.2 us, from 208 mV 0.5 us after PD release to 125 mV at 1.0 us and 57 mV at 2.0 us.
The load that the soft start puts on FB causes the tail. In a transient of the divider behind pdswitch with TOP at 1.57 V (ss_cold, started from FB = REFSS = 0), FB is 1 mV short after 2 us with the divider alone or with the ea's inputs on it, and 39 mV short with the soft start on it (46 mV with both). The plan's C_ss of about 0.6 pF against the tap's 0.67 Mohm is a time constant of 0.4 to 0.5 us, so the resistance or capacitance behind the tail is larger than planned. It is split in the next section. The plan also counted on RUN up to 3.8 us after PD release, but the counter runs alongside the bias start and RUN comes after 2.0 us.
The model bench's soft-start run cannot show this, because it starts from an operating point with FB driven at beta VDD and reads REFSS equal to FB at RUN (0.0006 mV short at ss_cold). Its time constants, with the same deck, are 1.155, 1.493 and 0.868 us at tt, ss_cold and ff_hot with R1 600 um long, and 0.552, 0.715 and 0.415 us with R1 290 um long.

Commands: `signoff sim signoff/boost.toml wake --corner ss_cold --samples 0` (4.97 us, 2.505 V peak, 0.85 mV drift, 0 RUN falls), then its deck rerun with REFSS, FB, TOP, HOLD, RUN, VREG and NG saved (`ngspice -b run.sp`, same figures). The operating point and the transient of the tap with its loads were separate ngspice decks at ss_cold built from the same cells.

## Where the tail comes from

The wake deck was run again at ss_cold (commit a453c96, schematic blocks with the extracted core) with FB, REFSS, TOP, RUN, HOLD, NG, VREG, the soft start's RC_TOP and RUN_B, the string nodes T7 to T9, the code 8 path of the tap tree (S1_4, S2_2, S3_1) and the ea's INP, SOURCE_N, SOURCE_P and CLAMP_N saved. Its figures are those of the sign-off run (4.96 us, 2.505 V, 0.86 mV drift), and the wake bench, which now prints REFSS's shortfall at RUN, read 57.1 mV. The same bench read 45.8 mV at tt and 28.4 mV at ff_hot (RUN 1.90 us after PD release), with the other figures equal to those of the clean-clone .ci/run of commit b6767f9, so the tail is not confined to ss_cold.
At 2.99 us, 10 ns before RUN, the selected string node T8 was at 0.6974 V, FB at 0.6948 V and REFSS at 0.6940 V, while the tap's settled level (FB over TOP in the steady window, 0.4800, times TOP) was 0.753 V. The tap tree therefore dropped only 2.6 mV and the follow switch 0.8 mV, and the string itself was 55 mV short.

Block runs at ss_cold then split the load. The divider, bias, pgcomp, ea, pass and soft start were driven by that run's TOP, VREG, PD, HOLD and RUN through 100 ohm to 10 kohm, and REFSS was read 2.0 us after PD release against 0.4800 of TOP.

| load on FB | short at RUN |
|---|---|
| divider only | 3.6 mV |
| ea, with its REFSS input on FB | 5.6 mV |
| ea and soft start (C1 16 x 16, R1 0.69/600) | 65 mV |
| ea and a bare 16 x 16 MiM capacitor | 54 mV |
| ea and a bare 4 x 4 MiM capacitor | 9 mV |
| ea, 4 x 4 MiM and a floating res_xhigh_po 0.69/600 | 16 mV |
| ea and soft start with C1 5 x 5, R1 0.35/550 | 13 mV |

The capacitance on FB gives the tail, about 90 mV a picofarad at ss_cold, and C1 (0.57 pF with the kit's high capacitance) is most of it. R1's own capacitance to the substrate, about 40 fF at 0.69 um width, costs about 7 mV.
The tap is slower than the tap's resistance and C1 suggest, because the divider has a slow mode of its own. Its output impedance at FB is 0.86 Mohm at DC (0.72 Mohm at T8 and 0.14 Mohm in the tree, at TOP = 1.57 V) and falls only to 0.39 Mohm at 1 MHz in an AC run. A step of TOP from 0 to 1.57 V into a 16 x 16 MiM on FB settles with about 1.0 us (0.49 us expected), and into an 8 x 8 MiM with about 0.7 us. With the power-good tap filters removed the impedance at 1 MHz rises to 0.60 Mohm, so those filters are part of the slow mode.

## What the sizes did to the wake

C1 at 5 x 5 um (53 fF at tt) and R1 at 0.35 um width, whose length sets the time constant, were run in the wake deck at ss_cold. The time constants (tt, ss_cold, ff_hot) come from the model bench's soft-start deck run by hand on the wake run's cells, which gives 1.19 us at tt for the present cell where the model bench read 1.155 us.

| C1, R1 | tau | short at RUN | VOUT peak | wake | drift |
|---|---|---|---|---|---|
| 16 x 16, 0.69/600 (present) | 1.19, 1.55, 0.89 us | 57.1 mV | 2.5052 V | 4.96 us | 0.86 mV |
| 5 x 5, 0.35/550 | 0.55, 0.71, 0.42 us | -14.3 mV | 2.6557 V | 5.85 us | 1.54 mV |
| 5 x 5, 0.35/730 | 0.76, 0.98, 0.58 us | -13.6 mV | 2.5928 V | 5.75 us | 1.55 mV |
| 5 x 5, 0.35/1050 | 1.17, 1.51, 0.88 us | -12.1 mV | 2.5299 V | 4.00 us | 1.50 mV |
| 5 x 5, 0.35/1200 | 1.38, 1.78, 1.04 us | -11.4 mV | 2.5134 V | 4.40 us | 1.27 mV |

With the small C1, REFSS followed the tap to within 19 mV up to 0.1 us before RUN. The pass-alone loop then swings VREG from 0.56 to 1.62 V (note "Pass-alone loop rings at ss_cold"), and REFSS, which the small C1 no longer holds, rose with that swing to end 8 mV above FB and 11 to 14 mV above the tap at RUN.
Every small-C1 variant missed a wake row at ss_cold, for the reasons in the notes "Soft start at the plan's time constant overshoots at ss_cold" and "REFSS from the output's level moves the wake's tail into the window at ss_cold". The cell keeps C1 at 16 x 16 and R1 at 0.69/600.

## VOUT after RUN

The mean of VOUT over each 0.5 us from 3 us to the end of the wake runs (PD released at 1 us), read from their raw files with `scripts/settling.py`. The tt column is the wake run of the clean-clone .ci/run of commit b6767f9, whose circuits are those of commit a453c96.

| window (us) | tt, present | ss_cold, present | ss_cold, 0.35/550 | ss_cold, 0.35/730 | ss_cold, 0.35/1050 | ss_cold, 0.35/1200 |
|---|---|---|---|---|---|---|
| 3.0 to 3.5 | 2.0134 | 1.8065 | 1.7693 | 1.7510 | 1.7220 | 1.7098 |
| 3.5 to 4.0 | 2.2155 | 2.2019 | 2.4606 | 2.3552 | 2.2251 | 2.1858 |
| 4.0 to 4.5 | 2.3329 | 2.2204 | 2.6467 | 2.5215 | 2.3452 | 2.2796 |
| 4.5 to 5.0 | 2.4040 | 2.3219 | 2.6499 | 2.5837 | 2.4369 | 2.3784 |
| 5.0 to 5.5 | 2.4552 | 2.3878 | 2.6272 | 2.5912 | 2.5010 | 2.4395 |
| 5.5 to 6.0 | 2.4857 | 2.4331 | 2.5991 | 2.5818 | 2.5231 | 2.4883 |
| 6.0 to 6.5 | 2.4926 | 2.4751 | 2.5749 | 2.5676 | 2.5288 | 2.5034 |
| 6.5 to 7.0 | 2.4969 | 2.4888 | 2.5565 | 2.5538 | 2.5291 | 2.5095 |
| 7.0 to 7.5 | 2.4998 | 2.4954 | 2.5431 | 2.5422 | 2.5269 | 2.5122 |
| 7.5 to 8.0 | 2.5014 | 2.4999 | 2.5331 | 2.5328 | 2.5235 | 2.5130 |
| 8.0 to 8.5 | 2.5020 | 2.5027 | 2.5256 | 2.5255 | 2.5200 | 2.5125 |
| 8.5 to 9.0 | 2.5022 | 2.5042 | 2.5198 | 2.5199 | 2.5166 | 2.5114 |
| 9.0 to 9.5 | 2.5020 | 2.5047 | 2.5154 | 2.5154 | 2.5135 | 2.5099 |
| 9.5 to 10.0 | 2.5018 | 2.5048 | 2.5120 | 2.5120 | 2.5109 | 2.5085 |
| 10.0 to 10.5 | 2.5015 | 2.5045 | 2.5093 | 2.5093 | 2.5087 | 2.5071 |
| 10.5 to 11.0 | 2.5013 | 2.5040 | 2.5072 | 2.5073 | 2.5069 | 2.5058 |
| 11.0 to 11.5 | 2.5011 | 2.5035 | 2.5056 | 2.5056 | 2.5055 | 2.5048 |
| 11.5 to 12.0 | 2.5009 | 2.5030 | 2.5044 | 2.5044 | 2.5043 | 2.5038 |
| 12.0 to 12.5 | 2.5008 | 2.5025 | 2.5034 | 2.5034 | 2.5034 | 2.5031 |
| 12.5 to 13.0 | 2.5006 | 2.5021 | 2.5026 | 2.5026 | 2.5027 | 2.5024 |
| 13.0 to 13.5 | 2.5006 | 2.5017 | 2.5021 | 2.5020 | 2.5021 | 2.5019 |

From about 11 us every small-C1 variant at ss_cold follows the same tail, which the loop sets. The present cell's mean is within 1 mV of its last window from 12.0 us at ss_cold, and each small-C1 variant's only from 12.5 us. At tt the present cell is within 1 mV of its last window from 10 us. A faster soft start therefore does not let the steady-state windows start earlier at ss_cold.

Commands: `signoff sim signoff/boost.toml wake --corner ss_cold --samples 0 --out DIR` for each row, on commit a453c96 with the sizes edited in the schematic, and the same command at tt and ff_hot on the unchanged cell; the block runs, the AC run and the step runs were ngspice decks at ss_cold built from the same cells, on one thread.
