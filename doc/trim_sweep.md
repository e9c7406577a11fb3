# Trim sweep on the model

These results come from the real-number model (`model/boost.sv`) with the parameters that the model bench took from block runs at each corner (`model/params/`), not from transistors. They were made by `make trim-sweep`, which ran `scripts/trim_sweep.py --transistor tt=8 --transistor ss_cold=8 --transistor ff_hot=8 --doc doc/trim_sweep.md --plot doc/trim_sweep.png`. The load is 5 uA, and each output is the mean over 2 us, 12 us after PD release.

## Code picked at 27 C and 1.8 V

The code is picked by a 4-step binary search from code 8 and a look at the neighbouring code, keeping the code closest to 2.50 V. The error is the worst over 1.62, 1.8 and 1.98 V and -40, -15, 10, 27, 60, 85 C with that code.

| corner | codes measured | code picked | VOUT at 27 C, 1.8 V (V) | worst error (%) | code from the transistors' trim bench |
|---|---|---|---|---|---|
| tt | 8, 4, 6, 7 | 8 | 2.5006 | 0.043 | 8 |
| ss_cold | 8, 12, 10, 9 | 8 | 2.4999 | 0.061 | 8 |
| ff_hot | 8, 4, 6, 7 | 8 | 2.5016 | 0.121 | 8 |

The transistors' codes were read from `signoff sim signoff/boost.toml trim --corner CORNER --samples 0` (extracted core, other blocks as schematics) and typed into the command line above.

The model's output moves with temperature only through the amplifier's offset slope, and the divider's resistors keep their ratio, so the sweep cannot show a temperature coefficient that the block runs do not give. The plot needs matplotlib (Debian's python3-matplotlib), which `.ci/run` does not install because this target is not part of CI.

## Output range of every code

Each cell gives the lowest and highest mean output (V) of the code over the three supplies and the six temperatures.

| code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 2.3801 to 2.3811 | 2.3783 to 2.3808 | 2.3801 to 2.3830 |
| 1 | 2.3951 to 2.3961 | 2.3933 to 2.3958 | 2.3951 to 2.3980 |
| 2 | 2.4101 to 2.4111 | 2.4083 to 2.4108 | 2.4101 to 2.4130 |
| 3 | 2.4251 to 2.4261 | 2.4234 to 2.4259 | 2.4251 to 2.4280 |
| 4 | 2.4400 to 2.4411 | 2.4384 to 2.4409 | 2.4400 to 2.4430 |
| 5 | 2.4550 to 2.4561 | 2.4534 to 2.4559 | 2.4550 to 2.4580 |
| 6 | 2.4700 to 2.4711 | 2.4684 to 2.4709 | 2.4700 to 2.4730 |
| 7 | 2.4850 to 2.4861 | 2.4835 to 2.4859 | 2.4850 to 2.4880 |
| 8 | 2.5000 to 2.5011 | 2.4985 to 2.5009 | 2.5000 to 2.5030 |
| 9 | 2.5150 to 2.5161 | 2.5135 to 2.5159 | 2.5150 to 2.5180 |
| 10 | 2.5300 to 2.5311 | 2.5285 to 2.5309 | 2.5299 to 2.5330 |
| 11 | 2.5450 to 2.5461 | 2.5435 to 2.5459 | 2.5449 to 2.5480 |
| 12 | 2.5600 to 2.5611 | 2.5585 to 2.5609 | 2.5599 to 2.5630 |
| 13 | 2.5750 to 2.5761 | 2.5735 to 2.5759 | 2.5749 to 2.5780 |
| 14 | 2.5900 to 2.5911 | 2.5885 to 2.5909 | 2.5899 to 2.5930 |
| 15 | 2.6050 to 2.6061 | 2.6035 to 2.6059 | 2.6048 to 2.6080 |

![VOUT against temperature](trim_sweep.png)
