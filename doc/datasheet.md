# withy-boost datasheet

withy-boost is a regulated 2.5 V charge-pump rail macro in SKY130, built at
transistor level. It runs from a 1.62 to 1.98 V supply between -40 and 85 C
and drives up to 5 uA into 40 pF of decoupling inside the macro. A PMOS pass
device sets one rail, VREG, which is both the input of a cross-coupled CMOS
voltage doubler and the supply of the doubler's clock drivers. The loop
therefore sets the pump's swing continuously and never skips a clock. VOUT is
about twice VREG, and the loop holds VOUT = REFSS / beta(code), where REFSS is
the soft-started reference and beta(code) is the ratio of the trimmed feedback
divider. After one trim at 27 C and 1.8 V the output stays within 2% of
2.50 V across supply and temperature.

| block | contents |
|---|---|
| core (drawn) | cross-coupled doubler with two cap_mim_m3_1 flying capacitors and its NMOS in deep n-well, the two antiphase driver chains on VREG, and the PMOS pass device |
| ea | two-stage Miller amplifier with an NMOS input pair and a nulling resistor in series with its compensation capacitor |
| softstart | RC ramp of REFSS from VREF, started by RUN |
| divider | res_xhigh_po string on VOUT with 16 trim taps to FB and fixed taps at 96% and 92% of 2.50 V |
| pgcomp | continuous-time comparator with hysteresis set by the divider's taps |
| pdswitch | ties VOUT to VDD in power-down and until RUN, and opens the divider in power-down |
| bias | constant-gm cell with a start-up branch and a BIAS_OK output |
| ctrl | wake and READY logic in sky130_fd_sc_hd cells |
| decap | 40 pF of cap_mim_m3_1 on VOUT, outside the drawn core |

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VOUT | output | regulated 2.50 V rail, up to 5 uA |
| CLK | input | 10 MHz clock |
| VREF | input | 1.2 V reference |
| PD | input | power-down, active high. Static, and must be held high until VDD is valid |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 the most significant bit |
| READY | output | high once VOUT is above 96% of 2.50 V, low again below 92% |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| load current from VOUT | 0 | | 5 | uA |
| CLK frequency | | 10 | | MHz |
| VREF | | 1.2 | | V |

The macro is simulated at three corners, which the figures below name.

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Operation

### Run

In run, the amplifier compares FB, the divider tap chosen by the trim code,
with REFSS and drives NG, the gate of the pass device. The pass device holds
VREG near VOUT/2, and the drivers switch the flying capacitors' bottom plates
in antiphase at the clock rate with a VREG swing. The doubler is
bidirectional, so VREG follows VOUT/2 and every 1.8 V switch of the doubler
sees about VREG.
READY is high.

### Power-down

PD high stops the clock at the logic's first gate and resets the logic, so
RUN and the pump clock are low, HOLD is high and READY is low. The
amplifier idles with NG at VSS, so the pass device is fully on and VREG sits
at VDD. pdswitch ties VOUT to VDD and opens the divider, and the bias, the
comparator and the soft-start resistor are off. The bias cell's own
power-down pulls wait for a filtered copy of PD, so BIAS_OK falls 0.08 to
0.2 us after PD rises (bias_stress, schematic), and a PD pulse much shorter
than 0.5 us leaves the bias running. PD must be held high until VDD is valid.

### Wake

When PD falls, the bias starts and raises BIAS_OK. The logic's reset is
released through a two-flop synchroniser on CLK, and a wake counter then
counts 16 clocks before it raises RUN. The pump's clock starts four clocks
before RUN, so the flying capacitors take their running charge while VOUT is
still tied to VDD.

Until RUN, HOLD is high. VOUT stays tied to VDD, and the amplifier closes a
loop around the pass device alone and holds VREG at VDD/2, which is the
pump's own equilibrium with VOUT at VDD. REFSS follows FB meanwhile. At RUN
the tie opens, the amplifier's input returns to FB, which equals REFSS, and
REFSS charges from FB's level to VREF. VOUT therefore rises from VDD to
2.50 V along the reference ramp, with no surge at RUN. A supply ramp with PD
already low can raise READY while VDD is still below its range and VOUT is
near ground, so PD must be held high until VDD is valid.

### READY

pgcomp compares VREF with a fixed tap of the divider. Its own output selects
the tap at 96% of 2.50 V while VOUT is low and the tap at 92% once it is
high, so the hysteresis is a resistor ratio. Its output PG passes through a
two-flop synchroniser on CLK and is ANDed with RUN and BIAS_OK to make READY.
READY is therefore low in power-down and throughout the hold state.

## Electrical characteristics

Unless a row says otherwise, figures are at code 8 with a 5 uA load. The
typical figure is the tt corner's, and minimum and maximum are the lowest and
highest of the three corners, each with its corner. Where a row has five
mismatch samples at tt (fixed seeds), their range is given too.

The figures come from the whole sign-off run (`signoff run
signoff/boost.toml`) that `.ci/run` made in a clean clone of commit 5a48345,
and the minimum, typical, maximum and sample columns were printed from its
results by `scripts/results_table.py --datasheet build/signoff/boost/spec`.
In the view column, "schematic, extracted core" means that the blocks are
simulated as their schematics and the drawn core as its extracted layout,
with capacitance only. Only the last row comes from the real-number model,
which it compares with the transistors' wake.

| parameter | min | typ | max | 5 samples at tt | limit | unit | bench | view | status |
|---|---|---|---|---|---|---|---|---|---|
| output error at code 8 | 0.028 (tt) | 0.028 | 0.095 (ss_cold) | 0.293 to 0.810 | 2 at tt, 4.5 (stretch 3) | % | regulate | schematic, extracted core | met |
| trimmed error across supply and temperature | 0.062 (ff_hot) | 0.079 | 0.187 (ss_cold) | 0.136 to 0.347 | 2 | % | trim | schematic, extracted core | met |
| ripple at 5 uA, peak to peak | 1.52 (ff_hot) | 1.76 | 2.91 (ss_cold) | | 20 (stretch 10) | mV | ripple | schematic, extracted core | met |
| wake-up, PD release to VOUT within 2% with READY high | 3.55 (ff_hot) | 4.21 | 4.96 (ss_cold) | | 10 | us | wake | schematic, extracted core | met |
| VOUT peak at wake | 2.502 (tt, ff_hot) | 2.502 | 2.505 (ss_cold) | | 2.55 (project) | V | wake | schematic, extracted core | met |
| load step 1 to 5 uA, undershoot | 21.5 (ss_cold) | 23.4 | 24.4 (ff_hot) | | 80 | mV | load | schematic, extracted core | met |
| load step, overshoot on recovery | 0.23 (ff_hot) | 0.39 | 0.46 (ss_cold) | | 20 | mV | load | schematic, extracted core | met |
| load step, settling to 10 mV | 0.96 (ss_cold) | 1.45 | 1.45 (tt) | | 5 | us | load | schematic, extracted core | met |
| input current with the 5 uA load, tt only | | 25.5 | | | 70 | uA | iq | schematic, extracted core | met |
| power-down current, VDD and VREF, no load, tt only | | 40.3 | | | 200 | nA | ipd | schematic, extracted core | met |
| largest voltage across a 1.8 V device | 2.02 (ss_cold) | 2.27 | 2.36 (ff_hot) | | 1.98 | V | stress | schematic, extracted core | **not met** |
| largest VREG - VDD | 0.07 (ff_hot) | 0.18 | 0.31 (ss_cold) | | 0.4 (project) | V | stress | schematic, extracted core | met |
| READY rising threshold | 95.96 (ff_hot) | 95.99 | 96.01 (ss_cold) | 95.72 to 96.41 | 95 to 97 | % of 2.50 V | pg | schematic (divider and pgcomp) | met |
| READY falling threshold | 91.96 (ff_hot) | 91.97 | 91.98 (ss_cold) | 91.72 to 92.38 | 91 to 93 | % of 2.50 V | pg | schematic (divider and pgcomp) | met |
| loop phase margin, worse of 1 uA and 5 uA | 63.4 (ff_hot) | 66.5 | 66.5 (tt) | | 45 min | deg | loop | schematic, extracted core | met |
| loop crossover at 1 uA | 409 (tt) | 409 | 435 (ss_cold) | | 300 min (plan) | kHz | loop | schematic, extracted core | met |
| loop crossover at 5 uA | 638 (ff_hot) | 649 | 683 (ss_cold) | | 1000 max (plan) | kHz | loop | schematic, extracted core | met |
| bias start-up | 0.39 (ff_hot) | 0.45 | 1.23 (ss_cold) | | 2 | us | startup | schematic (bias) | met |
| logic edges on transistors against the RTL, errors | 0 | 0 | 0 | | 0 (project) | | ctrl | kit cells as transistors | met |
| logic bench failures, RTL, gates and the logic around the model | | 0 | | | 0 | | logic | Icarus, no corner | met |
| model wake-up against the transistors | 5.17 (ff_hot) | 7.17 | 8.86 (ss_cold) | | 20 | % | model | model against schematic, extracted core | met |

The overvoltage row is not met. The largest differences are on internal
nodes of the kit's standard cells in the logic, which run on VDD. Their stack
and latch nodes are kicked about 0.45 V past a rail by their own input and
clock edges (2.27 V at tt). Outside the logic, every cell stays within
1.98 V at tt (at most 1.938 V, pgcomp at PD release) and at ss_cold
(1.780 V). At ff_hot, where VDD is itself 1.98 V, each analog cell passes it
by 5 to 131 mV on the PD-release and wake edges (pgcomp 2.111 V, bias
2.077 V, the amplifier 2.050 V), as the stress bench prints for each cell.
The bias cell's kick at PD entry, 2.15 V at tt before, is fixed by letting its
power-down pulls wait for a slow copy of PD (note "Bias: CHECK_B and START
kicked below VSS at PD entry"). A regulated logic rail of 1.40 V, built as cells and
run at block level only (note "Logic rail, third attempt at block level",
`benches/logic_rail.toml` on commit b788db9, schematic), keeps the logic's
devices at 1.833 V at tt, 1.782 V at ss_cold and 1.766 V at ff_hot. It is not
in the macro yet.

The wake and load rows were run again for the plots below, at commit
4a9d981, whose circuits are this revision's apart from the bias cell's
power-down fix, which leaves PD release unchanged, and whose solver options
left trtol at its default (the sign-off run above used trtol=30), with

    signoff sim signoff/boost.toml wake --corner tt,ss_cold,ff_hot --samples 0
    signoff sim signoff/boost.toml load --corner tt --samples 0

The cell list that signoff writes beside each deck heads the core as
"extracted by Magic", and its log names the other 20 cells (the blocks and
the logic's kit cells) as "Schematic of" cells. Its own table therefore
calls these rows "met on the schematic", although the core is extracted.
The runs printed the following. Where they overlap the table above, they differ from it by at most 0.2 mV (undershoot at tt), from the solver options.

| figure | tt | ss_cold | ff_hot | unit | bench |
|---|---|---|---|---|---|
| wake-up, PD release to VOUT within 2% with READY high | 4.207 | 4.958 | 3.552 | us | wake |
| VOUT peak at wake | 2.5024 | 2.5053 | 2.5020 | V | wake |
| VOUT after the wake | 2.5007 | 2.5024 | 2.5010 | V | wake |
| lowest VREG after PD release | 0.633 | 0.538 | 0.550 | V | wake |
| VOUT drift across the window | 0.22 | 0.87 | 0.03 | mV | wake |
| load step 1 to 5 uA, undershoot | 23.51 | | | mV | load |
| load step, overshoot on recovery | 0.383 | | | mV | load |
| load step, settling to 10 mV | 1.453 | | | us | load |
| VOUT drift across the windows | 0.62 | | | mV | load |
| RUN falls while PD is low | 0 | 0 | 0 | | wake, load |

VOUT after the wake and its drift are read over 11.5 to 13.5 us of the run,
with PD released at 1 us.

## Trim

The trim code selects one of 16 taps of the feedback divider. Each code
raises VOUT by 0.6%, so that

VOUT(code) = 2.50 V x (1 + 0.006 (code - 8)),

where code = 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0. Code 8 is the design
centre, code 0 gives -4.8% and code 15 gives +4.2%. The divider bench, on
the divider's schematic, gave a worst step of 0.591 to 0.601% at the
crossings of the supply, temperature and passive ranges.

The code is picked once in production at 27 C and 1.8 V. VOUT is measured
with the macro running, and the code is found by a four-step binary search
on TRIM3 to TRIM0. The neighbouring code is then measured too, and the code
whose VOUT is closest to 2.50 V is kept.

On transistors, where each run costs minutes, the trim bench picks the code
at 27 C and 1.8 V for each process corner and sample in fewer runs. It
measures code 8, computes the code from the tap ratios, confirms it in one
run and runs the neighbouring code only when the confirmation misses by more
than half a step. It then holds the picked code at 1.62 and 1.98 V, at -40
and at 85 C. The trimmed error in the table is the worst of the mean outputs
at these four points and at 27 C and 1.8 V.

The sweep of all 16 codes against temperature runs on the real-number model,
with its parameters from block runs at -40, 27 and 85 C and at 1.62, 1.8
and 1.98 V for each process (`doc/trim_sweep.md`). It picks code 8 for every
process, and at that code the output rises from -40 to 85 C at 1.8 V by
+5.1, +5.6 and +6.8 ppm/C for tt, ss and ff and stays within 0.116% of
2.50 V over supply and temperature (model, `make trim-sweep` with the tables
of commit cb23ed5).

![trim sweep against temperature, model](trim_sweep.png)

## Logic implementation

The figures in this section come from the flow bench of the clean-clone
`.ci/run` of commit 5a48345 (`build/flow`), and they are the same as in the
runs of the earlier commits since the logic last changed.

The controller is placed and routed by the PDK's stock OpenROAD flow for
sky130hd, run by `make flow`. The flow starts from the project's own gate
netlist (`build/logic/ctrl.v`), which is the netlist that the macro's benches
simulate, and adds no port buffer, tie cell, clock tree or timing repair, so
the routed block holds the same 27 logic cells (flow bench, `extra_cells` 0).
CLK is constrained at 100 ns (10 MHz) with 0.2 ns of setup and 0.05 ns of
hold uncertainty. Every cell and net delay is derated by 5%, early and late.
The routed block is timed at two corners: slow
(sky130_fd_sc_hd__ss_n40C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95).
PD, BIAS_OK and PG are asynchronous inputs with a 10 ns bound and no hold
check. RUN, HOLD and READY have a 20 ns bound.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 8.361 | 9.529 |
| hold slack (ns) | 0.005 | 0.032 |

The worst hold slack is the removal check of the counter's resets, which the
reset synchroniser releases on the same clock edge that clocks the counter.
The routed block has 0 violations (routing DRC, antenna, slew, capacitance,
fanout, KLayout DRC).

| routed logic | cells | area (um2) |
|---|---|---|
| flip-flops | 10 | 250.2 |
| clock gates | 2 | 35.0 |
| combinational cells | 15 | 88.8 |
| tap cells | 30 | 37.5 |
| total | 57 | 411.7 |

The block is placed in a 60 x 60 um die. The flow's LVS step is not run,
because its deck cannot read a resistor in the cells' CDL as installed.

## Layout

The core (drivers, doubler and pass device) is drawn in Magic by
`layout/core.tcl`. It measures 150 x 118.4 um (17,760 um2). The two flying
capacitors, each four 28 x 28 um MiM units, sit side by side at the top,
mirrored about the cell's centre line, over the doubler's two mirrored
branches. The doubler's NMOS sit in a p-well on VREG inside a deep n-well
tied to VDD, and its PMOS in an n-well on VOUT. The drivers' two chains are
mirrored about the same line, with the pass device in the deep n-well's VDD
ring and the VREG MOS capacitors on either side. Only the core is drawn.
The 40 pF decoupling is a kit capacitor load outside it, and the other blocks
are simulated as schematics.

![core layout](core_layout.png)

In the clean-clone run that gave the table above, the drawn core had zero
DRC errors (the kit's KLayout deck and Magic's rules) and an LVS match. Its
output resistance, with VREG held at 1.27 V by a bench source and the load
stepped from 5 to 15 uA (core_rout bench, on the extracted core), was
7.65 kohm at tt, 8.04 kohm at ss_cold and 8.26 kohm at ff_hot, against 10 kohm. Magic extracts no device for the p-well to deep
n-well and deep n-well to substrate junctions, so LVS does not check them,
and the simulations have neither junction because the kit's diode models for
them stall ngspice in the macro. The largest VREG - VDD (stress bench)
stands in for the first of them.

## Waveforms

The wake at the three corners, with VOUT against time from PD release and
the 2% band around 2.50 V shaded. VOUT stays near VDD until RUN, which rose
1.90 us after PD release at tt and ff_hot and 2.00 us after it at ss_cold,
and then follows the soft-start ramp. At ff_hot VOUT rises to 2.03 V, 50 mV
above VDD, during the four clocks in which the pump runs before RUN. At ss_cold VOUT runs ahead of
the ramp to 2.21 V about 0.5 us after RUN and falls back to 2.16 V before it
follows the ramp. READY rises once VOUT has passed 96% of 2.50 V and PG has
crossed the synchroniser. These times and levels were read from the same
raw files as the plot.

![wake at tt, ss_cold and ff_hot](wake.png)

The load step from 1 to 5 uA at tt, with the 10 mV band around the final
level shaded.

![load step at tt](load_step.png)

Both plots are made by `make plots`, which runs the two commands above and
then `scripts/plots.py` on their raw files.

## Model

A real-number SystemVerilog model of the macro, `model/boost.sv`, is
described in `doc/model.md`. It reads its parameters from a table for each
process, made by `make model-tables` from block runs at -40, 27 and 85 C and
at 1.62, 1.8 and 1.98 V, linearly between them, and the model bench takes
the parameters at each corner from its own block runs. In the sign-off run
above, its wake-up time differed from the transistors' by 7.17% at tt, 8.86%
at ss_cold and 5.17% at ff_hot (limit 20%, model against schematic blocks
and extracted core), and each table matched its corner's own block runs with
a difference of 0% (`model_table`, limit 1%). The tables were made again on
commit cb23ed5, after the bias cell's power-down fix moved its start by up to
1.9% at ff_hot, which `model_table` had caught.

## Open items

These items stand open in this revision, besides the overvoltage row. Each
has its row and reason in `signoff/pending`.

- The amplifier's offset sigma is 4.68 mV at tt from the kit's matching
  constants and 3.98 mV from the ea_open bench's five samples, against its
  2 mV budget, most of it from the load pair. The trim takes it up.
- The bias current overshoots by about 64% at start-up at tt, and the bias
  cell draws 2.4 uA at ff_hot against its 2 uA budget. BIAS_OK rises before
  the amplifier and the comparator receive their currents.
- The pass-alone loop of the hold state has not settled by RUN at tt and
  ss_cold. REFSS and FB are 46, 57 and 28 mV short of the divider's tap
  level at RUN at tt, ss_cold and ff_hot, and the soft start's time constant
  is about 1.2 us at tt against the plan's 0.55 us, because a faster ramp or
  a smaller soft-start capacitor let VOUT overshoot or drift at ss_cold while
  the loop's tracking error decays. The wake still meets its rows at every
  corner.
- On a supply ramp-down in power-down, VOUT stays 0.75 V above VDD at the
  end of the ramp at tt (stress bench, schematic blocks, extracted core),
  because no MOS device conducts once VOUT is below the tie's threshold.
  The charge left on the output decays through leakage.
- The whole sign-off run takes longer than its 30-minute aim on 8 cores.
