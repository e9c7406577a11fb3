# Macro run cost and the truncation tolerance

The last clean-clone `.ci/run` before this change took 510 CPU-minutes against the plan's 200, so the cost of one macro run was taken apart first.
The regulate deck (13.5 us, tt, extracted core) was run with `rusage all` under each candidate, one ngspice thread each, by `signoff sim signoff/boost.toml regulate --corner tt`.
Three to eight other runs shared the machine, so the CPU times are rough; the time-point counts do not depend on the load.

| options (besides method=gear noopiter) | accepted / rejected time points | user CPU s | vout_err_pct | drift_mv |
|---|---|---|---|---|
| reltol=1e-4 (as before), alone on the machine | | 382 | 0.0285 | 0.224 |
| reltol=1e-4 (as before) | 23050 / 8393 | 515 | 0.0285 | 0.224 |
| default reltol | | 427 | 0.0285 | 0.225 |
| reltol=1e-4, tmax 20 ns | 22096 / 8475 | 471 | 0.0289 | 0.226 |
| reltol=1e-4 abstol=1e-10 vntol=1e-5 | 23055 / 8378 | 465 | 0.0285 | 0.226 |
| reltol=1e-4 trtol=20 | 16791 / 5416 | 414 | 0.0285 | 0.231 |
| reltol=1e-4 trtol=20, tmax 20 ns | 15501 / 5259 | 263 | 0.0292 | 0.226 |
| reltol=1e-4 trtol=30 | 15147 / 4980 | 314 | 0.0286 | 0.226 |
| reltol=1e-4 trtol=50 | 12461 / 3414 | 228 | 0.0286 | 0.227 |
| reltol=1e-4 trtol=100 | 9685 / 2299 | 227 | 0.0285 | 0.224 |
| default reltol, trtol=50 | 6377 / 320 | 121 | no figure: the wake had not ended by 13.5 us | |

Device evaluation takes three quarters of the run (375 of 515 s), and the logic's kit cells are 412 of the macro's 627 transistors, so the cost follows the number of time points.
With trtol=50 the steps between clock edges grow, and the run takes half the time points.
Under trtol=50 and under trtol=30 the ctrl bench found no edge error at tt, ss_cold and ff_hot, and under trtol=50 the benches most sensitive to the step repeated the last clean-clone figures: ripple at tt 1.726 mV (1.74 before), loop at tt 407.3 kHz and 66.7 degrees at 1 uA and 646.3 kHz at 5 uA (406, 66.5 and 647 before), wake at ss_cold 4.964 us with a 2.5052 V peak (4.96 and 2.505 before).
The ctrl bench then set the limit. Under trtol=60 it found no edge error at the three corners, under trtol=75 it found 68 at ff_hot, and under trtol=100 it found 3 at ff_hot, where the wake counter lost a clock (RUN 100.7 ns late).
The default reltol with trtol=50 broke the macro itself, as gear at the default reltol did in the first cut.
The sign-off options now carry trtol=30, which keeps a factor of two to the first setting that failed, for about two thirds of the saving of trtol=50 (87 thousand transient iterations against 118 thousand).
The stress bench keeps trtol=7 in its own deck, because the kicks that it reads last a few nanoseconds.
The plan's own list of simulated time (regulate, four trim runs, ripple, wake, load, iq, stress and two loop runs at each corner, five samples for regulate and trim, and the loop fault's reruns) adds up to about 890 us rather than the 500 us that its CI line quotes, so 200 CPU-minutes would need about 13 CPU-s per us of macro, where trtol=50 gave about 17 and trtol=30 about 23 on a machine shared with other runs.

## trtol=30 against the trim bench's hour

A clean-clone `.ci/run` of commit 4a0d42b under trtol=30, on this 8-core machine with two helper runs at low priority beside it, took 12 to 13 minutes of wall time for each 13.5 us code run and 15 to 20 minutes for each 17.5 us crossing run, with eight trim instances in parallel.
The trim instances of samples 1 and 2, each with a confirming run, were stopped by their 60-minute limit during their last crossing run (at 59 minutes, about 3 minutes short), and samples 3 to 5 were on the same course, so that run was stopped and gave no verdict.
The earlier clean-clone run under trtol=50 (commit c66fa58) finished every trim instance within the hour.
Its one trim miss was at ss_cold, where the code 8 run saw RUN rise between 8 and 10 us instead of at 2.9 us; three reruns of that deck, under trtol=7, 30 and 50, all raised RUN at 2.902 us and gave VOUT 2.5014 V, so the miss has not been reproduced and its cause is not known.
The sign-off options now carry trtol=50, which the ctrl bench passed at the three corners with trtol=60 as the last setting tried without an edge error.

## trtol=30 for every bench, and the bypass option

Under trtol=50 the counter lost a clock in a mismatch sample at tt as well (notes/logic-miscount-trtol50.md), so every bench runs under trtol=30.
The regulate deck at tt (13.5 us) was rerun from a copy of the clean-clone run folder of commit b6767f9, one thread each, with three to five other runs on the machine: trtol=50 took 358 CPU-s (12461 time points), trtol=30 took 408 CPU-s (15147), and trtol=30 with `bypass=1` took 383 CPU-s (15113). trtol=50 with `bypass=1` took 303 CPU-s against 358.
Bypass moved VOUT by up to 1 mV in the wake's tail (7 to 9 us) and by 0.1 mV in the window, and saved only 6% under trtol=30, so it is not used.
A maximum step of 20 ns instead of 5 ns saved 3% (347 CPU-s, 11030 time points).
The steady-state benches (regulate, ripple, iq and wake) and the trim bench's centre-code run at 27 C and 1.8 V read the same run at code 8 and 5 uA, so each corner and mismatch sample now simulates it once: the first bench to ask runs it in a folder named by a digest of the deck and the files that it includes (comment lines aside), and the others read its raw file (`benches/spicerun.py`).
