# Wake counter miscount under trtol=50 off the corners

The trim bench's code 8 run at ss_cold, which runs at the search point (ss, 27 C, 1.8 V, passives high), raised RUN at 8.1 us instead of about 2.9 us, so its window held the wake and the bench printed no figure ("the wake has not ended by the end of the run").
It happened in two clean-clone `.ci/run`s under `method=gear reltol=1e-4 noopiter trtol=50` (commits c66fa58 and b348578), and the clean-clone run of commit 4a0d42b under trtol=30 passed the same run.
Three earlier reruns of the deck did not reproduce it, because they were run without signoff's `.spiceinit` (`set ngbehavior=hsa` and the others that `SPICE_USERINIT_DIR` points to), so ngspice ran without its compatibility mode.
With `SPICE_USERINIT_DIR` set to the run's own folder and BIAS_OK, the logic's reset, two counter bits, HOLD, CK_RUN, VREG and NG saved, the same deck repeated the miss exactly (10760 time points, RUN at 8.102 us).
BIAS_OK and the logic's reset rose at 1.188 us and the counter counted from 1.4 us, but its bit 3 rose at 2.001 us and fell again at 2.101 us, one clock later, so a kit flop of the counter lost its state at a clock edge; the counter then ran on and wrapped several times before the decoder and the RUN flop caught a terminal count at 8.102 us.
This is the failure of review finding 23, a flop changing state at the wrong edge, at a condition that the ctrl bench does not run: it cleared trtol=50 and 60 at tt, ss_cold and ff_hot only.
The trim bench, whose runs all lie off the three corners (the search point at 27 C and 1.8 V, and the crossings at -40 and 85 C), now writes trtol=30 into its own decks and keeps its 60-minute limit: in the clean-clone run of commit b6767f9 an instance took 33 to 36 minutes, and 42 to 46 with a confirming run, on 8 cores with nothing else running. The earlier run under trtol=30 that hit the limit shared the machine with three helper runs.
The ctrl bench alone, run by hand at ss, 27 C and 1.8 V under the same options (its ss_cold header with `.temp 27` and `vdd=1.8`, with signoff's `.spiceinit`), found no edge error (70 edges, 0 errors, RUN never fell), so the logic alone does not show the miss that it shows inside the macro, and the ctrl bench does not prove the options for the macro away from the corners.
The other benches run at the three corners under trtol=50, where the macro's runs so far have raised RUN on time.

## The same miss at tt, in a mismatch sample

The clean-clone run of commit b6767f9 raised RUN at 4.702 us instead of 2.902 us in the regulate run of mismatch sample 5 at tt, a corner that the ctrl bench had cleared; no row caught it, because RUN did not fall and the window still came after the late wake.
Its deck rerun with the counter's bits, BIAS_OK, the synchroniser and the wake clock saved (`ngspice -b run.sp` in a copy of the run folder, with signoff's `.spiceinit`, stopped at 5.5 us) showed the counter's step from 7 to 8 at 2.101 us going wrong: bit 0 fell and rose again at the same edge and bit 3 stayed low, so the counter counted 18 more clocks (3811 time points).
The same deck under trtol=30 (5215 time points) and under trtol=7 (8372) counted 16 clocks and raised RUN at 2.901 us.
The sign-off options are now trtol=30 for every bench, which the trim bench had run since commit 34c3573 at its search point and crossings without a miss.
Every macro bench (regulate, ripple, iq, wake, load, loop, trim and stress) now prints `count_errors`, the runs whose RUN rose after another number of clock rises than 18 or 19 from BIAS_OK (two through the reset synchroniser and sixteen counts, one more when BIAS_OK meets an edge), and a project row holds it at 0, so a solver setting that breaks the counter inside any macro run now fails CI.
