# Bias: BIAS_OK ahead of the delivered currents

The first check compared the core current with a replica of M4 (k = 5 against 8), so BIAS_OK followed the core and not the currents that reach the ea and pgcomp.
After PD release the core is up within a few hundred nanoseconds, but IBN_EA still has to charge the gates of the ea's four 8/8 mirror devices and their resistors, and the ea's reference diode then carries almost nothing.
At ss_cold BIAS_OK rose 0.28 us after PD release while the ea's diode reached 80% of its final current only 1.46 us after it, so RUN came about 1.2 us before the hold loop could work.
On a supply ramp with PD low at ff_hot, the leakage of the lvt check mirror held CHECK high, and BIAS_OK followed VDD from the start of the ramp with no current delivered.

A check that watches IBN_EA itself was drawn and run at block level, and is described below; it is not in the product, and the schematic in `cells/bias.sch` still has the first check. Its macro runs, made later, are in the note "Bias: the delivered-current check in the macro".

The candidate check watches IBN_EA itself.
M10 with R2 is the ea's reference diode and its resistor at 1/8 scale (it sinks about 0.107 of that diode's current at every corner), and M9 and M21, two copies of M2 in series, set the threshold near 88% of the final current.
BIAS_OK rises through three inverters once M10 wins.
In power-down M20 holds NOK_EA high, and on a ramp the lvt reference leaks more than the standard-threshold replica, so BIAS_OK stays low in both cases.
IBN_CMP is within 3% of its final value whenever BIAS_OK rises, so it has no check of its own.
Removing the old check's load from GATE_N also removed the start-up overshoot.

## Figures (schematic)

The delivered currents come from a deck with the bias driving the ea and pgcomp schematics, with FB at 0.48 VDD and HOLD high, PD released at 2 us, and a 10 us supply ramp with PD low as a second case. The deck is a copy of the startup bench's loads, run with ngspice -b on one thread at each corner's kit files.
The figure is the current in each cell's reference diode (M1 of the ea and of pgcomp) as a fraction of its final value.

| corner | BIAS_OK after PD release, before / after | ea diode at BIAS_OK, before / after | pgcomp diode at BIAS_OK, after | ea diode within 20%, from PD release |
|---|---|---|---|---|
| tt | 0.15 / 1.58 us | 0% / 92% | 100% | 0.73 / 1.00 us |
| ss_cold | 0.28 / 2.64 us | 0% / 99% | 100% | 1.46 / 1.89 us |
| ff_hot | 0.11 / 1.20 us | 0% / 92% | 100% | 0.52 / 0.71 us |

On the supply ramp the ea's diode is at 91%, 98% and 83% of its final current when BIAS_OK rises at tt, ss_cold and ff_hot (before: 0% at every corner).

The startup bench (`signoff sim signoff/boost.toml startup --corner C --samples 0`, schematic) reads:

| corner | bias_us, before / after | overshoot_pct, before / after | bias_supply_ua, before / after |
|---|---|---|---|
| tt | 0.45 / 0.92 | 64.2 / 1.4 | 1.80 / 1.73 |
| ss_cold | 1.23 / 1.66 | 15.2 / 0 | 1.32 / 1.26 |
| ff_hot | 0.39 / 0.62 | 58.6 / 1.1 | 2.40 / 2.35 |

## Current budget at ff_hot: not met

The cell still draws 2.35 uA at ff_hot against its 2 uA.
The outputs alone take 1.69 uA there (1.35 uA to the ea and 0.34 uA to pgcomp), because the constant-gm current rises with temperature by design, which leaves about 0.3 uA for the core and the check together.
A core at about 0.055 uA a branch (res_high_po 0.5/2300, unit mirrors of 1/4, the ea fed by 21 units) with its check drew 1.96 uA at ff_hot, but the core then crept up to its current for several microseconds (the ea's diode within 20% 7.6 us after PD release at ss_cold, 2.5 us at tt), against the 2 us start.
Narrower core devices (1/4 in place of 2/4) to cut the load on GATE_N, with a stronger kick (M8 0.42/8), made it slower still (12.4 us at ss_cold).
A lower budget needs either less current into the ea at ff_hot or a core that starts quickly at about a quarter of its present current, for example a kick that ends on the core current rather than on a fixed charge.

## Open before the macro runs

The macro's wake bench was not completed with this bias (a run at ss_cold was stopped after 21 minutes while CI shared the machine), so VREG and NG at RUN with the later BIAS_OK are not known yet.
With BIAS_OK about 2.4 us later at ss_cold, RUN is expected about 2.4 us later too, and the wake is expected near 7.3 us there against 10 us.
That puts the trim bench's first crossing window (9 to 10.5 us at -40 C) about 1.7 us after the wake's end at ss_cold, inside the loop's slow tail, so the trim windows have to move with it.
The replica is a small device, with an estimated current mismatch of about 6% sigma against a 12% margin to its trip point, so a mismatch sample could trip late or not at all; a trip nearer 80% of the final current, as the plan's bias row asks, would double that margin.
These runs (wake at the three corners, the trim bench at ss_cold and the five mismatch samples of regulate and trim) come before the check goes into the product.

## The candidate's devices

Against `cells/bias.sch` as it stands, the candidate changed these devices, with their wiring as described above (the branch that held it did not land).

| device | first check | candidate |
|---|---|---|
| M10 | nfet_01v8_lvt 2/4, 5 in parallel | nfet_01v8 1/8, on IBN_EA's gate (the ea's diode at 1/8) |
| R2 | res_high_po 1/1300 | res_high_po 0.35/1260 (the ea's resistor at 1/8) |
| M21 | none | pfet_01v8_lvt 1.5/4, in series with M9 (two copies of M2) |
| M22, M23 | none | third inverter, pfet 0.84/0.15 and nfet 0.42/0.15 |
| M20 | nfet 0.42/0.15 | pfet 0.42/0.15, holds the check node high in PD |
