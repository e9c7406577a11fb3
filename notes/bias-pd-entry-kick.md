# Bias: CHECK_B and START kicked below VSS at PD entry

In power-down the bias cell holds four nodes at a rail: M16 pulls PD_B low, M18 pulls GATE_N low, M19 holds START low and M20 pulls CHECK low.
Up to commit c5c91be all four pulls acted on PD itself, so the PD edge drove four nodes within a nanosecond or so.
Two of those fast edges pushed other nodes below VSS, and the devices there saw more than the 1.98 V allowed between two terminals.

- M20 discharged CHECK (about 15 fF) in 0.2 to 0.3 ns. The gate-drain capacitance of the check inverter (M11 and M12, both L = 1) coupled that edge into CHECK_B, which M12 stopped holding as CHECK fell and M11 was too slow to lift. CHECK_B went 0.36 to 0.38 V below VSS, which put VDD plus that dip across M11 (drain-source), M13 (gate-source) and M14 (drain-gate).
- M16 pulled PD_B down in 0.8 to 1.5 ns, and C1 (the 6.5 x 6.5 um start-up MIM) carried that edge into START, held only by M19, a minimum device. START went 0.28 to 0.39 V below VSS (the drain junctions clamp it), across M19 from drain to gate. GATE_N falling in about 3 ns through M18 added to it through the gates of M7 and M8, and pulled CORE_R 0.12 V below VSS through M4.

The release path constrains the fix. At release START's kick from C1 races M19's turn-off and M16's opposition to M15, and the model's tables carry the resulting start time (bias_start_s, held to 1% by the row model_table) together with the startup bench's figures. A 0.5 Mohm resistor in series with M16 removed most of START's dip but moved bias_us at ff_hot by -2.3% and bias_ok_us by +3.1%, and a 1 um wide M19 (with a resistor on M18) moved bias_ok_us at tt by +2.0% and bias_us at ss_cold by +2.6% (startup bench on uncommitted variants of the netlist), so M15, M16, M19 and C1 keep their sizes and their place.

## Fix

R3 and the gate of M21 filter PD into PD_SLOW, which follows PD with a time constant near 0.5 us.
Each of the pulls on PD_B, GATE_N and CHECK now has a second device in series, gated by PD_SLOW.
At PD entry the first device turns on with PD but conducts nothing until PD_SLOW passes threshold some 60 to 200 ns later, and then PD_SLOW's slow ramp closes the path gradually.
At PD release PD_SLOW is still at VDD, so each path opens with PD exactly as before; PD_SLOW decays afterwards without effect.
M19 is unchanged: START is already low when PD rises, and PD_B now falls slowly enough for M19 to hold START.

| device | size (W/L, um) | net | reason |
|---|---|---|---|
| R3 | res_high_po 0.35/540 | PD to PD_SLOW | about 0.5 Mohm, with M21 sets PD_SLOW's time constant |
| M21 | nfet_01v8 10/10 | gate on PD_SLOW, the rest on VSS | about 0.85 pF of gate as the filter's capacitor |
| M22 | nfet_01v8 2/0.15 | PD_B to M16's drain | wide, so that at release M16 alone sets when PD_B rises and the start kick is unchanged |
| M23 | nfet_01v8 0.42/8 | M18's source to VSS | long, so that GATE_N falls over about 250 ns and M4 pulls CORE_R only about 30 to 40 mV below VSS |
| M24 | nfet_01v8 0.42/0.15 | M20's source to VSS | minimum, so that the node under M20 takes little of CHECK's charge when M20 turns on first |

In the schematic, M16, M18 and M20 keep their sizes and their gates on PD; only their sources (M18, M20) or drain (M16) moved.

PD entry now takes longer inside the cell: BIAS_OK falls 125 ns after PD at tt, 198 ns at ss_cold and 83 ns at ff_hot (about 1 ns before), and the ea and pgcomp keep their currents for that time. ctrl takes PD directly, so its reset is not delayed. A PD pulse much shorter than 0.5 us leaves the bias running.

## Figures

The block bench is `bias_stress` in `benches/bias.toml` (`signoff sim benches/bias.toml bias_stress --corner C`): the bias with the startup bench's loads, PD driven by a kit inv_1 on VDD with an estimated 30 fF on PD, power-up in PD, release at 3 us, steady state, PD entry at 10 us. It prints every bias device's largest terminal pair with the terminals and time, and the worst of each phase. Schematic, runs in `runs/bias_stress-COMMIT-CORNER`.

| corner | worst, before | worst, after | PD entry, before | PD entry, after | PD release, before / after |
|---|---|---|---|---|---|
| tt | 2.184 V, M11 d-s at entry | 1.882 V, M4 d-b at release | 2.184 V | 1.836 V (M4 d-s) | 1.882 / 1.882 V |
| ss_cold | 1.996 V, M11 d-s at entry | 1.681 V, M4 d-b at release | 1.996 V | 1.661 V (M4 d-s) | 1.681 / 1.681 V |
| ff_hot | 2.350 V, M19 d-g at entry | 2.077 V, M4 d-b at release | 2.350 V | 2.008 V (M4 d-s) | 2.077 / 2.077 V |

| corner | CHECK_B min, before / after | START min, before / after | CORE_R min at entry, before / after | CHECK fall, before / after |
|---|---|---|---|---|
| tt | -0.385 / -0.002 V | -0.348 / -0.010 V | -0.124 / -0.037 V | 0.21 / 38 ns |
| ss_cold | -0.376 / -0.024 V | -0.284 / -0.009 V | -0.123 / -0.042 V | 0.31 / 48 ns |
| ff_hot | -0.360 / -0.002 V | -0.390 / -0.011 V | -0.118 / -0.029 V | 0.22 / 32 ns |

Before is commit c5c91be, after is commit bb2c15a; the edge times and minima come from the same runs' saved nodes.

The startup bench (`signoff sim signoff/boost.toml startup --corner C`, schematic) before (commit b750e09, the same bias schematic as c5c91be) and after (commit bb2c15a):

| corner | bias_us | bias_ok_us | ibn_ea_ua | ibn_cmp_ua | bias_supply_ua | bias_pd_na |
|---|---|---|---|---|---|---|
| tt | 0.4510 / 0.4516 | 0.1492 / 0.1492 | 1.0035 / 1.0035 | 0.2533 / 0.2533 | 1.8024 / 1.8024 | 0.524 / 0.524 |
| ss_cold | 1.2337 / 1.2335 | 0.2809 / 0.2806 | 0.7173 / 0.7173 | 0.1886 / 0.1886 | 1.3184 / 1.3184 | 0.026 / 0.026 |
| ff_hot | 0.3860 / 0.3875 | 0.1101 / 0.1100 | 1.3525 / 1.3525 | 0.3349 / 0.3349 | 2.4049 / 2.4048 | 77.08 / 77.08 |

The largest move is bias_us at ff_hot, +0.39%; bias_ok_us moves by at most 0.10%, and the currents by less than 0.01%. The bias's own supply current in PD in the block bench moves from 0.625 to 0.632 nA at tt and from 77.16 to 77.17 nA at ff_hot.

## What is left

At tt and ss_cold every bias device stays below 1.98 V in this bench. At ff_hot, where VDD is itself 1.98 V, the cell still misses:

- At PD release GATE_P rises 97 mV above VDD (2.077 V from M4's drain to its body, 2.05 V across M5, M6 and M9), because START's rise lifts GATE_P through the gate charge of M8 (0.42/20) while M17 turns off. This was there before the fix (2.0774 V at c5c91be) and is not part of the PD-entry kick; a shorter M8 lowers it but changes the start.
- At PD entry CORE_R still falls 29 mV below VSS while GATE_P reaches VDD (2.008 V across M4).
- Millivolt overshoots of a few switching nodes: PD_B rises 11 mV above VDD when PD rises (M15's gate-drain charge, now that PD_B waits for PD_SLOW), CHECK dips 8 mV below VSS at release as M20 turns off, and PD itself overshoots VDD by 5 mV from the kit inverter that drives it, which M15, M16, M18, M19 and M20 see.

## Not run

The macro's stress bench, the model bench (and with it the row model_table), the logic rail's block bench and every other macro bench were not run with this cell; the startup bench figures above are the only ones the model's tables share with it. No mismatch sample was run.
