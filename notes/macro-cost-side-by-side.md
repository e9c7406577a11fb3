# Simulation cost of the revised macro against the first cut

The same 6 us deck (code 8, 5 uA, PD released at 1 us with the supply up, the first cut's bench fixture) was run at tt on the first cut (a worktree at commit 40743e6) and on the revised macro, both schematic, both under `method=gear reltol=1e-4`, one ngspice thread each, started together on this machine with other runs sharing it.
The CPU times come from `/usr/bin/time` around each ngspice process, and the time points from `rusage all`.

| macro | user CPU time | accepted / rejected time points | transient iterations | CPU time per us |
|---|---|---|---|---|
| first cut (350 divider units, 45 logic cells) | 392.5 s | 6949 / 2195 | 35515 | 65 s |
| revised (21 divider resistors and a tap tree, 25 logic cells) | 95.1 s | 8594 / 2954 | 44958 | 15.8 s |

The revised macro takes 24% of the first cut's CPU time, against the quarter that was asked for, although it takes more time points, because its pump starts at RUN (3 us here) rather than stalling as the first cut's did (VOUT 1.68 V at 6 us against 2.52 V).
Each time point costs about 8 ms against 43 ms. The margin to a quarter is small, so a later change that adds kit resistors or logic cells must be checked against this figure.
