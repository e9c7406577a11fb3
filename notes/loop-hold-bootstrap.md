# EA input sources above VDD at wake

In the first hold cut the plus input took the tap (0.96 VREG = VDD in power down) and the tails had no current until the bias started, 0.5 to 1.5 us after PD release.
REFSS rose with FB from 0 to 0.8 V in that time and lifted the floating sources of the pair through the gate capacitance of M5: SOURCE_P and SOURCE_N reached 2.15 to 2.5 V and STAGE1 2.1 V at tt with VDD at 1.8 V (loop_core at tt, schematic).
Moving the plus input to FB during power down stopped that, but then the input jumped from 0 to 1.73 V at PD release, drained STAGE1 into the sources and pulled OUT through Cc to -0.42 V at ss_cold.
The plus input now stays on the tap in power down as well, and two small lvt diodes (M31, M32) clamp each source to at most a threshold above its own gate.
The sources now stay below 1.46 V (ff_hot) and STAGE1 at or below VDD, but OUT still dips to -0.12 V (tt) and -0.11 V (ss_cold) while the bias starts, because OUT floats between the power-down pull-down and the first sink current.
