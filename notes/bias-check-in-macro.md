# Bias: the delivered-current check in the macro

The check that raises BIAS_OK from a replica of the ea's diode on IBN_EA (note "Bias: BIAS_OK ahead of the delivered currents") was put into `cells/bias.sch` and run in the macro (branch `bias-check`, commits 6541980 to c519cd2, merged and reverted on main).
Every figure below is from `signoff sim signoff/boost.toml BENCH --corner C` on that branch, schematic blocks on the extracted core.

| bench, corner | before (clean-clone CI of 87e3e43) | with the check |
|---|---|---|
| startup tt / ss_cold / ff_hot, bias_us | 0.45 / 1.23 / 0.39 | 0.92 / 1.66 / 0.62 |
| startup tt / ff_hot, overshoot_pct | 64.2 / 58.6 | 1.4 / 1.1 |
| startup ff_hot, bias_supply_ua | 2.40 | 2.35 |
| wake tt / ss_cold / ff_hot, wake_us | 4.21 / 4.96 / 3.55 | 5.78 / 7.93 / 4.61 |
| regulate ss_cold, drift_mv | below 1 | 3.08 |
| load ss_cold, drift_mv | below 1 | 9.04 |
| ipd tt, ipd_na | 40.3 | 40.3 |
| iq tt, iin_ua | 25.5 | 25.4 |
| pg tt with five samples | met | met (rise 95.72 to 96.41%, fall 91.72 to 92.38%) |

The check does what it was drawn for: the overshoot is gone and RUN now comes after the ea carries its current.
At ss_cold RUN moved from about 2.5 to 4.0 us after PD release, and VREG at RUN was 44 mV below the hold loop's aim of VDD/2 there, against 193 mV above it at tt (wake bench, `vreg_run_error_mv`), so the hold loop is still not settled at RUN at tt.

## Why it is not adopted

The shared steady-state run stops at 13.5 us at every corner and reads its window from 11.5 us.
With the wake ending at 8.93 us at ss_cold, that window sits in the loop's slow tail, so `regulate_drift`, `wake_drift` and `load_drift` are missed there (3.08, 3.08 and 9.04 mV against 1 mV).
The trim bench's first crossing window at -40 C had to move from 9 to 13.5 us for the same reason.
A later window at ss_cold would add about 3 us to each ss_cold macro run, on a sign-off run that already misses its time budget (pending `ci-time`), and the model's tables carry the bias start from the cell as it stands, so a new bias needs a new set of tables too.
The budget at ff_hot is still missed (2.35 uA against 2 uA) with the check.

## What would adopt it

Windows tied to each corner's wake (stop about 3 us later at ss_cold only), the trim bench's crossing windows moved with them, the model's tables made again, and the five mismatch samples of regulate and trim with the replica's trip point nearer 80% of the final current.
