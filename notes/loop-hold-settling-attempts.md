# Hold loop not settled by RUN: attempts inside the ea

The pass-alone loop has to take VREG from VDD (its PD level) to REFSS/0.96 and settle there between PD release and RUN, about 1.9 us at tt and 2.0 us at ss_cold.
At ss_cold the ea only starts about 1.0 to 1.2 us after PD release, when IBN_EA comes up (the startup bench reads 1.23 us), and STAGE1 then needs another 0.5 to 0.7 us to slew from VDD, where M17 leaves it in PD, down to the level at which M13 conducts.
So NG leaves VSS only 0.2 to 0.8 us before RUN at ss_cold, and the 0.85 V discharge of VREG's 5.5 pF still has to happen after that.
No change inside the ea that acts only while HOLD is high was found that settles VREG before RUN at ss_cold, and cells/ea.sch is unchanged.

## How the figures were made

Every figure below is from the schematic netlist (build/spice/ea.spice after `make netlist logic layout`) in a copy of the loop_core deck with RUN and the end of HOLD moved to 7 us, so that the hold loop is seen alone, and with VREG, NG, REFSS and the ea's STAGE1, INP and COMP saved.
PD is released at 1 us, so RUN in the macro would fall at 2.9 us at tt and 3.0 us at ss_cold.
Each variant was a few device lines added to the ea netlist, with the kit's corner files as the signoff configuration sets them, on one ngspice thread (`ngspice -b`, about 10 s a run).
The macro wake and loop benches were not run, because no variant was kept.

## Present circuit

| corner | VREG at RUN | aim | NG at RUN | what follows |
|---|---|---|---|---|
| tt | 1.01 V | 0.87 V | 1.77 V (at VDD) | NG pinned at VDD until 3.1 us, VREG 0.90 V at 4 us |
| ss_cold | 0.89 V, falling at 1.2 V/us | 0.78 V | 1.61 V (at VDD) | relaxation: VREG 0.73 to 1.40 V with NG from 0.55 to 1.61 V, still 20 mV below its aim at 7 us |
| ff_hot | 1.03 V | 0.97 V | 1.78 V (at VDD) | 0.97 V at 6 us |

The cycle at ss_cold works as follows. While VREG is far above its aim, STAGE1 winds down to about 0.4 V, because the discharge path M33 to M35 only pulls hard when STAGE1 is low. STAGE1 then needs about 0.2 us to slew back, so VREG passes its aim by 40 to 50 mV before NG moves, NG falls to 0.55 V, and the pass throws VREG back to 1.4 V in under 0.1 us.

## Attempts (ss_cold unless stated)

| variant | change in HOLD | result |
|---|---|---|
| b1 | extra bleed of 100 kohm (res_xhigh_po 0.69/34.5) switched by BLEED_ON | faster fall (2.6 V/us) and a sustained relaxation cycle between 0.45 and 1.45 V, VREG 0.92 V at 3.0 us |
| A | Rz shunted by 0.2 to 0.4 Mohm (res_xhigh_po L = 70 to 140) through a transmission gate on HOLD | lower mid-band gain, so STAGE1 winds less and NG only reaches 1.1 V: VREG 1.47 V at 3.0 us, below its aim (0.54 V) at 5.4 us, still 35 mV low at 7 us |
| B | 0.97 pF MiM from OUT to VDD switched in | NG slews more slowly, one more relaxation cycle (VREG 0.64 to 1.17 V), within 15 mV near 6 us |
| C | A and B | as A |
| D | VREG divider to 0.45 VDD (122 and 100 kohm, about 8 uA from VDD) and 1.8 Mohm pull-up on OUT, both switched by BLEED_ON | VREG placed at 0.74 to 0.80 V before the bias is up, then a sustained oscillation near 2 MHz between about 0.76 and 0.95 V once the ea starts |
| E | D without M36 (discharge path M33 to M35 off) | as D |
| F | E with Rz shunted (L = 70, 140, 280) | the oscillation is damped with L = 70, but the pull-up lifts STAGE1 to 1.94 V through C1, and when the sink starts NG falls to 0.15 V and VREG jumps back to 1.61 V; 1.00 V at 3.0 us, within 30 mV only after 3.4 us |
| G | E with a PMOS diode clamp on OUT (8/1.5 and 8/0.5, switched) in place of the pull-up | the clamp holds NG at only 0.5 V before the bias, so the pass keeps VREG near VDD; 1.11 V at 3.0 us, settled at 3.6 us |
| H | E without the pull-up, Rz shunted (L = 70) | no ringing at any corner, but slower to start: ss_cold 1.24 V at 3.0 us (aim 0.75 V), settled at 3.8 us; tt 0.83 V at 2.9 us (aim 0.87 V, 0.87 V reached at 4 us); ff_hot 0.93 V at 2.9 us (aim 0.97 V) |

Variant H removes the ringing and is within 40 mV at RUN at tt and ff_hot, but it leaves VREG further from its aim at RUN at ss_cold than the present circuit does, so it was not kept.
The divider of D to H also draws about 8 uA from VDD during HOLD, above the ea's 6 uA budget, although only for the 2 us of the wake.

## What limits it

At ss_cold the ea is biased for only about 0.8 us before RUN, and 0.5 to 0.7 us of that goes into STAGE1's slew from VDD.
A hold-only change inside the ea cannot recover that time. A fix needs the ea biased earlier after PD release (the bias cell's start), RUN later at ss_cold (the wake count), or STAGE1 parked near M13's threshold in PD rather than at VDD, which changes the PD state of the ea and its bootstrap clamps (see the note on the EA input sources above VDD at wake).
