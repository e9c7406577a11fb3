# withy-boost

withy-boost is a regulated 2.5 V charge-pump rail macro in SKY130, built at
transistor level. A PMOS-pass linear regulator sets one rail, VREG, that is
both the input of a cross-coupled CMOS voltage doubler and the supply of its
clock drivers. The loop therefore moves the pump's swing continuously and
never skips a clock. VOUT is about twice VREG, and the loop holds
VOUT = REFSS / beta(code). The macro runs from a 1.62 to 1.98 V supply between
-40 and 85 C and drives up to 5 uA into 40 pF of on-chip decoupling.

```
 VDD ──┬──────────────┬────────────────┬─────────────┐
       │          ┌───┴───┐ NG     ┌───┴───┐         │
 VREF ─┼─►[softstart]─REFSS─►(−) ea├──────►│ pass  ├─ VREG ─┬─────────┐
       │      ▲   │  (+)  │◄─ VREG └───────┘         │    ┌────┴────┐
       │      │   └───┬───┘ FB                       │    │ doubler │─ VOUT ─┬─ decap 40p
       │      FB      └────────────[ divider ]◄─TOP──┼────│         │        ├─ load
       │   TRIM[3:0] ─────────────►[ tap tree ]      │BP1 └─────────┘        │
       │               TAP96/TAP92 ────┐   ▲         │BP2      ▲             │
       │   ┌─────────┐◄───────────────┘   └─[pdswitch]◄────────┼─────────────┘
 VREF ─┼──►│ pgcomp  ├─ PG ─┐          VOUT tied to VDD   ┌────┴────┐
       │   └─────────┘      ▼          while HOLD          │ drivers │◄─ CK_RUN
 CLK, PD ─────────► [ ctrl ] ─► READY, RUN, HOLD = not RUN, CK_RUN
 bias: constant-gm cell with BIAS_OK; feeds ea and pgcomp
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VOUT | output | regulated 2.5 V rail, 40 pF decoupling inside the macro |
| CLK | input | 10 MHz clock |
| VREF | input | 1.2 V reference |
| PD | input | power-down, high stops the macro; static, held high until VDD is valid |
| TRIM0..TRIM3 | input | trim code, 0.6% steps rising with the code, code 8 is the centre; static |
| READY | output | high once VOUT is above 96% of 2.50 V, low below 92% |

## Operation

In power-down the amplifier holds the pass device on, so VREG sits at VDD,
pdswitch ties VOUT to VDD and opens the divider, and the bias, comparator and
soft-start resistor are off. After PD falls the bias starts, the logic counts
16 clocks after BIAS_OK and then raises RUN. Until RUN (HOLD high) the
amplifier closes a loop around the pass device alone and holds VREG at VDD/2,
the pump's own equilibrium with VOUT at VDD, while REFSS follows FB. At RUN the
pump starts, the amplifier's input returns to FB and REFSS charges from FB's
level to VREF, so VOUT rises from VDD to 2.50 V without overshoot.

## Results

Every figure below comes from the whole `signoff run signoff/boost.toml`
that `.ci/run` made in a clean clone of commit 5a48345, and the table was
printed from its results by `scripts/results_table.py build/signoff/boost/spec`.
The clean-clone run of commit f3dfb3c, which adds documents and the stress
bench's figure for each cell, gave the same values in 2655 s and 273
CPU-minutes.
So did the clean-clone run of commit 0e3db3d, which builds every stress
figure from one peak finder, in 3466 s and 352 CPU-minutes; that clone had no
locked limits beside it, so its lock check was not applicable.
The blocks are simulated as schematics, except the drawn core (drivers,
doubler and pass device), which is simulated as its extracted layout
(capacitance only). The rows not met or not built are listed with their
reasons in `signoff/pending`.

| figure | limit | tt | ss_cold | ff_hot | 5 samples at tt | bench |
|---|---|---|---|---|---|---|
| output error at code 8 (%) | 2 at tt, 4.5 (stretch 3) | 0.028 | 0.095 | 0.040 | 0.293 to 0.810 | regulate |
| trimmed error across supply and temperature (%) | 2 | 0.079 | 0.187 | 0.062 | 0.136 to 0.347 | trim |
| ripple at 5 uA (mV peak to peak) | 20 (stretch 10) | 1.76 | 2.91 | 1.52 |  | ripple |
| wake-up, PD release to VOUT within 2% with READY high (us) | 10 | 4.21 | 4.96 | 3.55 |  | wake |
| VOUT peak at wake (V) | 2.55 (project) | 2.502 | 2.505 | 2.502 |  | wake |
| load step 1 to 5 uA, undershoot (mV) | 80 | 23.4 | 21.5 | 24.4 |  | load |
| load step, overshoot on recovery (mV) | 20 | 0.39 | 0.46 | 0.23 |  | load |
| load step, settling to 10 mV (us) | 5 | 1.45 | 0.96 | 1.40 |  | load |
| input current with the 5 uA load (uA) | 70 | 25.5 |  |  |  | iq |
| power-down current, VDD and VREF (nA) | 200 | 40.3 |  |  |  | ipd |
| largest voltage on a 1.8 V device (V) | 1.98 | 2.27 | 2.02 | 2.36 |  | stress (missed, pending) |
| largest VREG - VDD (V) | 0.4 (project) | 0.18 | 0.31 | 0.07 |  | stress |
| READY rising threshold (% of 2.50 V) | 95 to 97 | 95.99 | 96.01 | 95.96 | 95.72 to 96.41 | pg |
| READY falling threshold (% of 2.50 V) | 91 to 93 | 91.97 | 91.98 | 91.96 | 91.72 to 92.38 | pg |
| loop phase margin, worse of 1 uA and 5 uA (deg) | 45 | 66.5 | 65.7 | 63.4 |  | loop |
| loop crossover at 1 uA (kHz) | 300 (plan) | 409 | 435 | 418 |  | loop |
| loop crossover at 5 uA (kHz) | 1000 (plan) | 649 | 683 | 638 |  | loop |
| bias start-up (us) | 2 | 0.45 | 1.23 | 0.39 |  | startup |
| logic edges against the RTL on transistors, errors | 0 (project) | 0 | 0 | 0 |  | ctrl |
| logic bench failures (RTL, gates and model, Icarus) | 0 | 0 |  |  |  | logic |
| model wake-up against the transistors (%) | 20 | 7.17 | 8.86 | 5.17 |  | model (model against the transistors) |
| model table against the corner's own block runs (%) | 1 (project) | 0.00 | 0.00 | 0.00 |  | model |
| routed logic, worst setup slack of slow and fast (ns) | 0 | 8.361 |  |  |  | flow (no corner) |
| routed logic, worst hold slack of slow and fast (ns) | 0 | 0.005 |  |  |  | flow (no corner) |
| routed logic, routing and DRC violations | 0 | 0 |  |  |  | flow (no corner) |
| routed logic, cells that differ from the simulated netlist | 0 (project) | 0 |  |  |  | flow (no corner) |

The steady-state figures are read over 11.5 to 13.5 us, after the wake has
ended at every corner, and each bench prints the drift over its window (at
most 0.86 mV, the shared run of regulate, ripple and wake at ss_cold). The loop bench reads its tones over 16 to 21 us at 1 uA and
27 to 32 us at 5 uA. No bench saw RUN fall while PD was low. With the
extracted core the loop's crossover at 1 uA is higher than with the core's
schematic, because the wiring of the plates and drivers adds about 2.4 uA of
switching current from VREG, which raises the pass device's transconductance
at light load (406 against 290 kHz at tt in the runs that
`notes/loop-crossover-extracted-core.md` names).

The macro's rows run under the solver options `method=gear reltol=1e-4
noopiter trtol=30`, because under trtol=50 the wake counter lost a clock
inside the macro at ss, 27 C and 1.8 V and in a mismatch sample at tt
(`notes/logic-miscount-trtol50.md`). Every macro bench counts the clock
rises from BIAS_OK to RUN in each of its runs and prints `count_errors`,
the runs in which that count is not 18 or 19, held at 0 by a project row.
The regulate, ripple, iq and wake benches and the trim bench's centre-code
run read one shared run at code 8 and 5 uA for each corner and mismatch
sample (`benches/spicerun.py`).
That run took 2712 s of wall time on 8 cores and 262 CPU-minutes, against
the aim of 30 minutes and 200 CPU-minutes (pending, `ci-time`).

The overvoltage row is missed in the logic's kit cells, whose stack and latch
nodes are kicked about 0.45 V past a rail by their own edges. The stress bench
also prints the worst terminal pair of each cell. Outside the logic every cell
stays within 1.98 V at tt and ss_cold, and at ff_hot, where VDD is itself
1.98 V, the analog cells pass it by 5 to 131 mV on the PD-release and wake
edges. A regulated 1.40 V rail for the logic with level shifters
(`cells/logicrail.sch`, `cells/clockgate.sch`, `cells/levelshift_up.sch`,
`cells/levelshift_down.sch`) is built and run at block level only
(`benches/logic_rail.toml`, note "Logic rail, third attempt at block
level"), where the logic's devices stay at or below 1.833 V, and it is not
in the macro yet.

The datasheet, `doc/datasheet.md`, gives the pins, the operation, the
electrical characteristics as minimum, typical and maximum over the corners,
the trim and the plots.

## Model

`model/boost.sv` is a real-number SystemVerilog model of the macro for chip
simulations (`doc/model.md`). It runs the real `rtl/ctrl.sv` on the kit's
Verilog cell models, with the analog blocks written as their equations, and
it runs in Icarus Verilog. It reads its parameters from a table over
temperature and supply, linearly between the points. `make model-tables`
makes the table of each process (`model/params/tt_table.svh`, `ss_table.svh`
and `ff_table.svh`) outside CI from the model bench's block runs at -40, 27
and 85 C and at 1.62, 1.8 and 1.98 V. In CI the model bench
(`benches/model.py`) takes the parameters at its corner from block runs of
its own, runs the model's wake with them against the transistors' wake
(`model_wake`, at most 20%), and holds the process's table to them
(`model_table`, at most 1%). `make logic-bench` runs the logic's own bench
and the self-checking bench of the logic around the model. `make trim-sweep`
runs the trim tester on the model with each process's table: the code picked
at 27 C and 1.8 V by a four-step binary search and a look at the neighbour,
then all 16 codes against temperature at 1.62, 1.8 and 1.98 V
(`doc/trim_sweep.md`).

The tables were made on commit 77fe007 and made again on commit cb23ed5,
after the bias cell's power-down fix moved its start by up to 1.9% at ff_hot,
which `model_table` caught. In the clean-clone sign-off run of commit
5a48345 the model bench read `model_table` at 0% and `model_wake` at 7.17,
8.86 and 5.17% at tt, ss_cold and ff_hot (model against schematic blocks and
extracted core). With these tables the trim sweep picks code 8 for every
process, and its output rises by +5.1, +5.6 and +6.8 ppm/C from -40 to 85 C
at 1.8 V for tt, ss and ff (model, `make trim-sweep`).

## Logic implementation

`make flow` places and routes the logic with the kit's stock OpenROAD flow
for sky130hd (`flow/`). The flow starts from the project's own synthesis
(`build/logic/ctrl.v` from `make logic`), which is also the netlist that the
macro's benches simulate (`build/spice/ctrl.spice`). It is set to add no port
buffer, tie cell, clock tree or timing repair, so the routed block contains
the same 27 logic cells as the simulated netlist, with tap and fill cells
added. The clock reaches its 12 sinks through the logic's own gates (the
gate that stops it in power-down and the two clock gates), and a timing miss
must be fixed in the logic, where the transistor runs see it. The flow's own
LVS step is left out, because its deck cannot read a resistor in the cells'
CDL as installed.

The `flow` bench reads the setup and hold slack at the slow and fast corners
with a 5% derate, the routing and DRC violations, and the number of logic
cells by which the routed netlist and the simulated netlist differ. The worst
hold slack, 5 ps at the slow corner, is the removal check of the counter's
resets, which `reset_sync[1]` releases on the same `wake_clock` edge that
clocks the counter. The stock flow had padded that path with a hold buffer
that the simulated netlist did not contain (note "Routed logic apart from
the simulated netlist").

## Layout

The core is drawn by the Magic script `layout/core.tcl` (`make layout`
writes `build/layout/core.gds`) and checked by `signoff/core.toml`. It is
150 x 118.4 um (17,760 um2). The two flying capacitors, each four 28 x 28 um
MiM units, sit side by side at the top, mirrored about the cell's centre line,
over the doubler's two mirrored branches; the doubler's NMOS sit in a p-well
on VREG inside a deep n-well tied to VDD, and its PMOS in an n-well on VOUT.
The drivers' two chains are mirrored about the same line, with the pass
device in the deep n-well's VDD ring and the VREG MOS capacitors on either
side.

![core layout](doc/core_layout.png)

In the same clean-clone run, `signoff run signoff/core.toml` found zero DRC
errors (the kit's KLayout deck and Magic's rules) and an LVS match, and
passed its one row, the pump's output resistance read by `benches/core_rout.sp`
on the extracted core with VREG held at 1.27 V by a bench source: 7.65 kohm at tt, 8.04 kohm at ss_cold and 8.26 kohm at ff_hot,
against 10 kohm. Its planted fault, a flying
capacitor's top-plate via left out, fails LVS. Magic extracts no device for
the p-well to deep n-well and deep n-well to substrate junctions, so LVS does
not check them.

## Use

`make sim` builds the netlists and runs the whole macro at the typical corner,
from PD release to steady state, and prints VOUT and READY. `make check` runs
the scripts' tests and then the sign-off. `make flow`, `make trim-sweep` and
`make plots` (the datasheet's plots, with Debian's python3-matplotlib) are
not part of `make check`, and neither is `make model-tables`, which must be
run again whenever a block that the model's parameters come from changes.

The sign-off tool `signoff` must be installed. `make check` runs
`signoff run signoff/boost.toml` for the macro and then
`signoff run signoff/core.toml` for the drawn core, and only a last line of
`SIGNOFF PASS` from each means that it is signed off. Rows that are not met yet, and parts not built
yet, are listed with their reasons in `signoff/pending`, which `.ci/run`
prints first.

Tools used: ngspice, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit
under `$PDK_ROOT`, plus Debian's python3 with numpy and pytest, which
`.ci/run` installs.
