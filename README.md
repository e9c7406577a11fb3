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
that `.ci/run` made in a clean clone of commit @COMMIT@, read from
`build/signoff/boost/spec/values.csv` and the benches' logs. The blocks are
simulated as schematics, except the drawn core (drivers, doubler and pass
device), which is simulated as its extracted layout (capacitance only). The
rows not met or not built are listed with their reasons in `signoff/pending`.

@TABLE@

The steady-state figures are read over 11.5 to 13.5 us, after the wake has
ended at every corner, and each bench prints the drift over its window (at
most @DRIFT@). The loop bench reads its tones over 16 to 21 us at 1 uA and
27 to 32 us at 5 uA. No bench saw RUN fall while PD was low. With the
extracted core the loop's crossover at 1 uA is higher than with the core's
schematic, because the wiring of the plates and drivers adds about 2.4 uA of
switching current from VREG, which raises the pass device's transconductance
at light load (406 against 290 kHz at tt in the runs that
`notes/loop-crossover-extracted-core.md` names).

The datasheet, `doc/datasheet.md`, gives the pins, the operation, the
electrical characteristics as minimum, typical and maximum over the corners,
the trim and the plots.

## Model

`model/boost.sv` is a real-number SystemVerilog model of the macro for chip
simulations (`doc/model.md`). It runs the real `rtl/ctrl.sv` on the kit's
Verilog cell models, with the analog blocks written as their equations, and
it runs in Icarus Verilog. Its parameters for each corner are written to
`model/params/` by the model bench (`benches/model.py`) from block runs at
that corner; the bench then runs the model's wake and the transistors' wake
and prints their difference (`model_wake`, at most 20%). `make logic-bench`
runs the logic's own bench and the self-checking bench of the logic around
the model. `make trim-sweep` runs the trim tester on the model: the code
picked at 27 C and 1.8 V by a four-step binary search and a look at the
neighbour, then all 16 codes against temperature at 1.62, 1.8 and 1.98 V
(`doc/trim_sweep.md`).

## Logic implementation

`make flow` takes `rtl/ctrl.sv` through the kit's stock OpenROAD flow for
sky130hd (`flow/`), and the `flow` bench reads its setup and hold slack at
the slow and fast corners with a 5% derate and its violations. The flow's
own LVS step is left out, because its deck cannot read a resistor in the
cells' CDL as installed. The macro's benches simulate the project's own
synthesis of the logic, which has no clock tree, while the routed block has
23 clock buffers (listed in `signoff/pending`).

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
on the extracted core with VREG held at 1.27 V by a bench source: @ROUT@,
against 10 kohm. Its planted fault, a flying
capacitor's top-plate via left out, fails LVS. Magic extracts no device for
the p-well to deep n-well and deep n-well to substrate junctions, so LVS does
not check them.

## Use

`make sim` builds the netlists and runs the whole macro at the typical corner,
from PD release to steady state, and prints VOUT and READY. `make check` runs
the scripts' tests and then the sign-off. `make flow`, `make trim-sweep` and
`make plots` (the datasheet's plots, with Debian's python3-matplotlib) are
not part of `make check`.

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
