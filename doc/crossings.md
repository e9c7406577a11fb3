# Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow, from the schematic, with

    signoff sim benches/crossings.toml BENCH --corner CORNER

The corners are ss_cold (ss, 1.62 V, -40 C, res and cap high, a locked corner),
ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ff_hot_rc_high (ff, 1.98 V,
85 C, passives at the slow end) and ss_cold_rc_low (ss, 1.62 V, -40 C,
passives at the fast end). The solver options are those of the sign-off
configuration. The figures below were read from those runs of this revision
of the cells.

| block, bench | figure | ss_cold | ff_hot_low | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|
| pass, pass_dropout | dropout at 250 uA (V) | 0.168 | 0.131 | 0.109 | 0.168 |
| divider, divider | worst trim step (%) | 0.599 | 0.597 | 0.591 | 0.601 |
| divider, divider | FB settling (ns) | 100.5 | 150.2 | 104.8 | 170.1 |
| bias, startup | start-up (us) | 1.23 | 0.93 | 0.75 | 1.63 |
| ctrl, ctrl | edge errors, RUN falls | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| pgcomp, pg | rise / fall (%) | 96.01 / 91.98 | 95.96 / 91.96 | 95.94 / 91.95 | 96.02 / 91.99 |
| pgcomp, pg, 5 samples | rise / fall (%) | 95.72-96.28 / 91.72-92.29 | 95.69-96.24 / 91.71-92.28 | 95.67-96.22 / 91.69-92.26 | sample 1 failed (below) |
| pdswitch, pdswitch | largest 1.8 V difference (V) | 1.626 | 1.624 | 1.982 | 1.626 |
| pdswitch, pdswitch | VOUT above VDD on ramp-down (V) | 0.48 | 0.30 | 0.35 | 0.46 |
| softstart, softstart | tau (us), REFSS - FB in hold (mV) | 1.61, 0.66 | 0.97, 0.002 | 1.62, 0.02 | 0.97, 0.06 |
| ea, ea_open | offset (mV), gain (dB) | -1.35, 68.6 | 0.64, 68.2 | -0.62, 67.6 | -0.23, 68.9 |
| ea, ea_open | slowest slew, FB step alone (V/us) | 1.25 up | 10.4 down | 1.54 down | 1.05 up |
| doubler and drivers, pump | VOUT (V), ripple (mV) | 2.506, 0.76 | see note | 2.525, 0.93 | 2.483, 1.28 |

Every block worked at every crossing, with these exceptions and notes.

- The pg bench's mismatch sample 1 at ss_cold_rc_low stopped in the kit's
  res_xhigh_po model ("out of range for ^" in the operating point). The nominal
  run at that corner met both thresholds. The kit resistor's false solutions
  are listed in `signoff/pending` (`kit-resistor-op`).
- The pump bench drives the pass device's gate from a fixed voltage chosen by
  the supply, so at ff_hot_low it took the ss_cold value and VREG went to
  1.60 V (VOUT 3.16 V, and its edge measurement failed). That is the bench's
  stand-in for the amplifier, not the block. The whole macro covers the pump
  at its corners.
- pdswitch reaches 1.982 V at ff_hot_rc_high, 2 mV over the 1.98 V limit,
  from the PD and HOLD edges coupling through its input inverters. This is
  the block's share of the `overstress` row, which is pending.
- The ea's slew for a step on FB alone is 1.05 V/us at ss_cold_rc_low, within
  the plan's 1 V/us by a small margin.
