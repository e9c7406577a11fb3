# Solver settings for the logic

The ctrl transistor bench (benches/ctrl.py) compares every edge of RUN, HOLD, READY and CK_RUN with the RTL's over PD release, a late BIAS_OK, the 16-clock wake, PG rising and falling and a PD entry in the clock's high phase.
It was run from the schematic at tt, ss_cold and ff_hot under each candidate, on ctrl alone and with the real drivers and doubler on CK_RUN (`--pump`), with one thread and other work on the machine, so CPU times compare only within a column.

| options | edge errors, ctrl alone (tt, ss_cold, ff_hot) | CPU s, ctrl alone (tt, ss_cold, ff_hot) | edge errors, with pump | CPU s, with pump |
|---|---|---|---|---|
| method=gear reltol=1e-4 | 0, 0, 0 | 26.5, 27.6, 24.0 | 0, 0, 0 | 33.6, 39.6, 32.7 |
| method=gear trtol=1 | 0, 0, 0 | 24.5, 23.4, 24.5 | 0, 0, 0 | 31.0, 33.2, 28.8 |
| method=gear | 0, 0, 0 | 15.0, 14.4, 13.0 | 0, 0, 0 | 17.1, 18.9, 16.7 |
| method=gear abstol=1e-9 (first cut) | 0, 0, 0 | 14.8, 14.0, 17.0 | 0, 0, 0 | 18.3, 18.5, 18.6 |
| method=trap | 0, 0, 10 | 8.9, 12.3, 13.7 | 0, 0, 0 | 11.2, 15.4, 14.7 |

Under trap at ff_hot the counter lost four clocks, so RUN and HOLD came 400.8 ns late and four CK_RUN pulses were missing, which is the kind of miscount that the macro showed (design review, finding 23).
Every gear setting reproduced the RTL at every corner, and so did the first cut's 45-cell netlist under its own settings and under trap at tt.
The macro's own failures with gear at the default reltol, with and without abstol=1e-9, are therefore not reproduced by the logic alone or with the pump, because the time step in the macro is set by more than these edges.
The macro keeps method=gear reltol=1e-4, the only setting shown right in the macro, and every macro deck prints its RUN falls while PD is low. trtol=50 was added later (notes/ci-cost-solver-steps.md), after the ctrl bench found no edge error under it and under trtol=60 at the three corners.
method=gear alone costs about half as much on the logic, but it is the setting under which the macro failed, so it can replace reltol=1e-4 only after macro runs at all three corners print no RUN fall.
