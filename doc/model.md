# Real-number model

`model/boost.sv` (module `boost_model`) is a SystemVerilog model of the macro
for chip simulations. The logic is the real `rtl/ctrl.sv`, built with the
kit's Verilog models of its cells, and the analog blocks around it are
written in real numbers and advanced in steps of 5 ns. Its parameters come
from a table of block runs, chosen at compile time by the macro
`BOOST_PARAMS` (for example `-DBOOST_PARAMS='"params/ss_table.svh"'` with
`-I model`, default `params/tt_table.svh`). The table of each process
(`model/params/tt_table.svh`, `ss_table.svh` and `ff_table.svh`) is made by
`make model-tables` from block runs at -40, 27 and 85 C and at 1.62, 1.8 and
1.98 V, and the model reads every parameter at its present supply and
temperature, linearly in each between the table's points. The model bench
writes the corner's own parameters (`model/params/tt.svh`, `ss_cold.svh` and
`ff_hot.svh`) as tables of one point, which hold their values at every supply
and temperature. The tables are generated and must not be edited.

## Ports

| port | direction | type | function |
|---|---|---|---|
| VDD | input | real (V) | supply, 1.62 to 1.98 V |
| TEMP | input | real (C) | temperature, -40 to 85 C |
| ILOAD | input | real (A) | load current drawn from VOUT |
| TRIM[3:0] | input | logic | trim code |
| PD | input | logic | power-down |
| CLK | input | logic | 10 MHz clock |
| VOUT | output | real (V) | output |
| READY | output | logic | power-good, through the logic's synchroniser |

## Operation

In power-down VOUT is tied to VDD through the tie's resistance and VREG is at
VDD. BIAS_OK rises the bias start time after PD falls, and the logic raises
RUN 16 clocks after its reset synchroniser. FB follows VOUT less the pdswitch
drop with the divider's time constant, and REFSS follows FB until RUN. From
RUN, REFSS charges towards VREF with the soft-start time constant.

While HOLD is high the hold loop takes VREG from VDD towards its target. The
response starts the hold delay after PD falls, and then falls at the hold
slew until it is within the slew times the hold time constant of the target,
from where it settles with that time constant:

    dVREG/dt = -min(slew, (VREG - k_hold VDD) / tau_hold)

VOUT stays tied to VDD until the pump's clock starts, four clocks before RUN.
From then on the pump pushes against the tie:

    Cout dVOUT/dt = (VDD - VOUT) / R_tie + I_pump - I_out
    I_pump = max(0, (2 VREG - VOUT) / Rout(VREG))

At RUN the loop's integral starts from this pump current, so that the output
leaves the tie with the current that the pump gives at the VREG reached by
the hold loop, and the loop takes it over from there. The pump's own
relaxation towards 2 VREG - I_out Rout with Rout Cout is modelled only
against the tie, before RUN. On transistors the hold loop rings about its target and has not
settled by RUN at any corner, which this first-order law stands in for.

The loop drives the pump's output current as a proportional term and an
integral, so that

    I_pump = Cout wc e + wc wz Cout integral(e dt),  e = VOUT_set - VOUT
    VOUT_set = VOUT + (REFSS + Vos(VDD, T) - FB) / beta(code)
    wc = 2 beta(code) A_mid gm_pass(I) / (Cvreg + 4 Cout)

The crossover wc comes from the amplifier's mid-band gain and the pass
device's transconductance at its current, which is twice the output current
plus the drivers' own. The zero wz is the amplifier's nulling zero, where its
Miller integrator meets the mid-band gain. The open loop is therefore an
integrator at crossover with the nulling zero below it. This matters at wake,
because such a loop leads an exponential reference by about its second
derivative over wc wz, and the transistors show the same lead. The
proportional term is limited by the amplifier's slew, and the integral by the
amplifier's rails.

The pump only sources current, and no more than its headroom allows:

    VREG <= VDD - (2 I_out + I_drive) R_pass
    VOUT <= 2 VREG - I_out Rout(VREG)

Rout is interpolated between two VREG levels. The ripple is a sawtooth
restarted at every CK_RUN edge, of peak-to-peak size
`k I_out / (2 f Cout) + r`, where the share k and the term r are fitted to
the drawn core's ripple at two loads. PG rises and falls at thresholds taken
on VOUT through pdswitch, the divider and the comparator.

## Parameters

| parameter | block run (benches/model.py) |
|---|---|
| divider ratio per code, string resistance | operating point of the divider at TOP = 2.5 V, each code |
| pdswitch drop against VOUT, tie resistance | DC sweep of VOUT through pdswitch and the divider, HOLD low, and HOLD high under the load |
| divider time constant | FB after a 0.2 V step of VOUT through pdswitch |
| pump resistance, drivers' current, ripple law | drawn core with VREG held at 1.20 and 1.40 V, 5 and 15 uA, 4 us |
| pass resistance and transconductance | drawn core with its clock stopped: gate at VSS under load, and a gate sweep at VREG = 1.27 V |
| output capacitance | the decap at 1 MHz |
| ea offset, mid-band gain, nulling zero, slew | ea on the pass gate, operating point, gain at 10 kHz and 500 kHz, 0.6 V steps of FB |
| bias start time | bias from PD release to BIAS_OK at half the supply, BIAS_OK into a logic gate |
| soft-start time constant | softstart from RUN, loaded by the ea with both inputs on REFSS |
| PG thresholds | pdswitch, divider and pgcomp on a VOUT ramp up and down |
| hold delay, slew, time constant and target | bias, ea, drawn core with its clock stopped, pdswitch, divider, softstart and decap from PD release with HOLD high, 8 us |

The hold target is the mean VREG over the hold run's last microsecond, as a
share of the supply, and the slew is VREG's fastest fall over 50 ns. The loop
rings about the target, so the time constant is the one that gives the same
area between VREG and the target, after VREG has fallen a tenth of the way,
as the run does. The delay is then the start that makes the response cross
the tenth when VREG does.

## Tables over temperature and supply

`make model-tables` runs the block runs above at -40, 27 and 85 C and at
1.62, 1.8 and 1.98 V for each process, with the resistor and capacitor
corners of that process's sign-off corner (typical for tt, high for ss and
low for ff), and writes one table for each process. The block decks and
their measurements are the model bench's own (`benches/model.py`), run by
`benches/model_tables.py` three at a time. Each point's header takes the
kit's sections that signoff's header takes for a corner, with the point's
temperature and supply, and the generator checks that the header it writes
for tt at 27 C and 1.8 V holds exactly the statements of signoff's. The
extracted core, the other cells' netlists and ngspice's settings come from a
run of the model bench at tt (`build/model_tables/run`), which the target
makes first, so that the tables and the bench's own block runs read the same
netlist.

The model reads each parameter from the four points around its supply and
temperature, linearly in each, and the ratio of each code and the pdswitch
drop at each VOUT level in the same way. The parameters are read again
whenever the supply or the temperature changes while both are valid. The
tables span the input range exactly, so the model reads no value beyond their
ends.
VREF is the bench's 1.2 V at every point, so the model's temperature
coefficient is the blocks' own at a fixed reference.

In CI the model bench takes the parameters at its corner, as before, and
prints `table_err_pct`, the largest difference between them and its
process's table read at the corner (tt at 27 C and 1.8 V, ss at -40 C and
1.62 V, ff at 85 C and 1.98 V). Each parameter's difference is taken against
its value in the table, or for the amplifier's offset, the ripple's fixed
term and the pdswitch drops against 0.1 mV, for the drivers' current against
0.1 uA and for the hold delay against 10 ns, whichever is larger. The project
row `model_table` holds it at 1%, so a block that changes without its tables
being made again fails CI.

The tables in the repository were made by `make model-tables` on commit
77fe007, and commit 24c48c7 rewrote them element by element with the same
values. No block has changed since. The model bench at tt, ss_cold and ff_hot
on commits 24c48c7 and 058fa5c (runs `model-tt-ci`, `model-ff_hot-ci` and
`model-ss_cold-ci`) read `table_err_pct` at 0 at every corner. The nine
points of each table were also run again on commit 5f2774a, by
`benches/model_tables.py --run runs/model-tt-ci --jobs 2` (runs
`model-tables-tt` and `model-tables-ss-ff`), and the three tables it wrote
were identical to the committed ones.

With these tables, `make trim-sweep` (model, tables of commit 24c48c7) picks
code 8 for every process, and the output at that code rises by 1.6, 1.7 and
2.1 mV from -40 to 85 C at 1.8 V for tt, ss and ff (+5.1, +5.6 and
+6.8 ppm/C, `doc/trim_sweep.md`).
About three quarters of the rise is the amplifier's offset, which rises by
0.57 mV from -40 to 85 C at tt and reaches VOUT divided by the ratio, and the
rest is the pdswitch drop, which rises by about 0.35 mV. The ratio of code 8
moves by less than 10 ppm. From 1.62 to 1.98 V the output moves by at most
0.11 mV at 27 C.

Linear reads between the table's points miss a sharp change inside a span.
The amplifier's slew in the ss table is 0.66 V/us at -40 C and 1.62 V but
15 V/us at -40 C and 1.8 V, so the model's slew between those two points is
not a measured figure (note "Amplifier slew at ss, -40 C and 1.62 V in the
model's table").

## Input checks

A trim code with an unknown bit, an unknown PD, a supply outside 1.62 to
1.98 V or a temperature outside -40 to 85 C holds READY low, sets VOUT to not
a number and reports `$error`, once each time the inputs become invalid. A
table of more than one point also refuses a supply or temperature beyond its
own ends in the same way. The count is kept in `errors` for testbenches.

## Simulators

The model runs in Icarus Verilog (`iverilog -g2012 -DFUNCTIONAL
-DUNIT_DELAY=#1`, with the kit's `primitives.v` and `sky130_fd_sc_hd.v`),
both in version 13 and in Debian's version 12, which CI's PATH finds first.
Version 12 refuses an assignment pattern to a whole array, so the tables
assign their values one element at a time.
Verilator 5.046 lints it and builds it with `--binary --timing`, but the
built bench around the model fails there (a PD pulse does not reset the logic
and later wakes do not start), so Verilator results are not used.

## Testbenches and results

`tests/logic/model_tb.sv` is the self-checking bench around the model, run by
`make logic-bench` with the tt table. `model/wake_tb.sv` is the model's
wake for the model bench, and `model/measure_tb.sv` measures the mean output
at a list of points for the trim tester (`make trim-sweep`, results in
`doc/trim_sweep.md`). `tests/logic/table_tb.sv` prints the model's reads of a
table at a list of supplies and temperatures, which the scripts' tests hold
to the same reads in Python (`tests/test_model_table.py`).

## Agreement with the transistors

The model bench compares the wake from PD release to VOUT within 2% of its
final level with READY high, at code 8 with 5 uA. The transistor wake is the
macro with the drawn core as its extracted layout (capacitance only) and the
other blocks as schematics. The pump resistance is read on the extracted core
at VREG = 1.27 V. The figures below come from `signoff sim
signoff/boost.toml model --corner CORNER`, run outside CI with Debian's
Icarus 12 first on PATH as in CI: tt and ff_hot on commit 24c48c7 (runs
`model-tt-ci` and `model-ff_hot-ci`) and ss_cold on commit 058fa5c (run
`model-ss_cold-ci`). The same bench on commit aee4930 with Icarus 13 (runs
`model-tt` and `model-ss_cold`) gave the same figures, and these runs write
the committed corner files unchanged. The model ran with the corner's own
parameters, and the last column is `table_err_pct` against the process's
table.

| corner | model wake, model (us) | transistor wake, extracted core (us) | error (%) | pump resistance, extracted core (kohm) | table difference (%) |
|---|---|---|---|---|---|
| tt | 4.505 | 4.204 | 7.17 | 7.81 | 0 |
| ss_cold | 5.405 | 4.965 | 8.86 | 8.90 | 0 |
| ff_hot | 3.705 | 3.523 | 5.17 | 8.27 | 0 |

The model is slow at every corner. On transistors the hold loop rings about
its target until RUN, and the pump's first clocks and the amplifier's state
at RUN move VREG by several hundred millivolts, so VOUT leaves the tie from a
level that the model's first-order hold response only approximates. At
ss_cold the model's VOUT is 1.79 V at RUN against 1.57 V on transistors.

With the flying capacitors drawn ten times small (the planted
fault `tests/faults/core_cfly_small.patch`), the same bench reads a pump
resistance of 69.4 kohm at tt against 7.79 kohm.
