# Trim sweep on the model

These results come from the real-number model (`model/boost.sv`), not from transistors. The model reads its parameters from the table of each process (`model/params/PROCESS_table.svh`), which `make model-tables` made from block runs at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V, and interpolates them linearly in temperature and supply between those points. The results were made by `make trim-sweep`, which ran `scripts/trim_sweep.py --transistor tt=8 --transistor ss_cold=8 --transistor ff_hot=8 --transistor-source 'the trim bench at each corner (signoff sim signoff/boost.toml trim --corner CORNER --samples 0, extracted core, other blocks as schematics)' --doc doc/trim_sweep.md --plot doc/trim_sweep.png`, with the tables of commit cb23ed5. The load is 5 uA, and each output is the mean over 2 us, 12 us after PD release.

## Code picked at 27 C and 1.8 V

The code is picked by a 4-step binary search from code 8 and a look at the neighbouring code, keeping the code closest to 2.50 V. The error is the worst over 1.62, 1.8 and 1.98 V and -40, -15, 10, 27, 60, 85 C with that code. The last column is the transistors' code for the same process, picked at 27 C and 1.8 V by their trim bench.

Run: model, `make trim-sweep` with the tables of commit cb23ed5.

| process | codes measured, model | code picked, model | VOUT at 27 C, 1.8 V, model (V) | worst error, model (%) | code picked, transistors (trim bench at corner) |
|---|---|---|---|---|---|
| tt | 8, 4, 6, 7 | 8 | 2.5006 | 0.048 | 8 (tt) |
| ss | 8, 12, 10, 9 | 8 | 2.4998 | 0.055 | 8 (ss_cold) |
| ff | 8, 4, 6, 7 | 8 | 2.5017 | 0.116 | 8 (ff_hot) |

The transistors' codes were read from the trim bench at each corner (signoff sim signoff/boost.toml trim --corner CORNER --samples 0, extracted core, other blocks as schematics).

## Temperature and supply coefficients

Each row holds the code picked for its process. The slope is the change from -40 to 85 C at 1.8 V over 125 C, against the output at 27 C and 1.8 V.

Run: model, `make trim-sweep` with the tables of commit cb23ed5.

| process | code | VOUT at -40 C, model (V) | VOUT at 27 C, model (V) | VOUT at 85 C, model (V) | slope -40 to 85 C, model (ppm/C) | 1.62 to 1.98 V at 27 C, model (mV) |
|---|---|---|---|---|---|---|
| tt | 8 | 2.4996 | 2.5006 | 2.5012 | +5.1 | +0.05 |
| ss | 8 | 2.4987 | 2.4998 | 2.5004 | +5.6 | -0.11 |
| ff | 8 | 2.5007 | 2.5017 | 2.5028 | +6.8 | +0.10 |

The plot needs matplotlib (Debian's python3-matplotlib), which `.ci/run` does not install because this target is not part of CI.

## Output range of every code

Each cell gives the lowest and highest mean output (V) of the code over the three supplies and the six temperatures.

Run: model, `make trim-sweep` with the tables of commit cb23ed5.

| code | tt, model | ss, model | ff, model |
|---|---|---|---|
| 0 | 2.3796 to 2.3813 | 2.3788 to 2.3806 | 2.3807 to 2.3829 |
| 1 | 2.3946 to 2.3963 | 2.3938 to 2.3956 | 2.3957 to 2.3979 |
| 2 | 2.4096 to 2.4113 | 2.4087 to 2.4106 | 2.4107 to 2.4129 |
| 3 | 2.4246 to 2.4263 | 2.4237 to 2.4256 | 2.4257 to 2.4279 |
| 4 | 2.4396 to 2.4412 | 2.4387 to 2.4406 | 2.4407 to 2.4429 |
| 5 | 2.4545 to 2.4562 | 2.4537 to 2.4556 | 2.4557 to 2.4579 |
| 6 | 2.4695 to 2.4712 | 2.4687 to 2.4705 | 2.4707 to 2.4729 |
| 7 | 2.4845 to 2.4862 | 2.4836 to 2.4855 | 2.4857 to 2.4879 |
| 8 | 2.4995 to 2.5012 | 2.4986 to 2.5005 | 2.5007 to 2.5029 |
| 9 | 2.5145 to 2.5162 | 2.5136 to 2.5155 | 2.5157 to 2.5179 |
| 10 | 2.5295 to 2.5312 | 2.5286 to 2.5305 | 2.5307 to 2.5329 |
| 11 | 2.5445 to 2.5461 | 2.5436 to 2.5455 | 2.5456 to 2.5479 |
| 12 | 2.5595 to 2.5611 | 2.5586 to 2.5605 | 2.5606 to 2.5629 |
| 13 | 2.5745 to 2.5761 | 2.5735 to 2.5755 | 2.5756 to 2.5779 |
| 14 | 2.5894 to 2.5911 | 2.5885 to 2.5905 | 2.5907 to 2.5929 |
| 15 | 2.6044 to 2.6061 | 2.6035 to 2.6054 | 2.6056 to 2.6079 |

![VOUT against temperature, model, `make trim-sweep` with the tables of commit cb23ed5](trim_sweep.png)
