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
       │          │  (+)  │        └───────┘         │    ┌────┴────┐
       │          └───┬───┘ FB                       │    │ doubler │─ VOUT ─┬─ decap 40p
       │              └────────────[ divider ]◄─TOP──┼────│         │        ├─ load
       │      SEL[15:0] ──────────►[ 16 taps ]       │BP1 └─────────┘        │
       │               TAP96/TAP92 ────┐   ▲         │BP2      ▲             │
       │   ┌─────────┐◄───────────────┘   └─[pdswitch]◄────────┼─────────────┘
 VREF ─┼──►│ pgcomp  ├─ PG ─┐                             ┌────┴────┐
       │   └─────────┘      ▼                             │ drivers │◄─ CK_RUN
 CLK, PD, TRIM[3:0] ─► [ ctrl ] ─► READY, SEL, CK_RUN, RUN, HOLD (pass off until RUN)
 bias: constant-gm cell with BIAS_OK; feeds ea and pgcomp
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VOUT | output | regulated 2.5 V rail, 40 pF decoupling inside the macro |
| CLK | input | 10 MHz clock |
| VREF | input | 1.2 V reference |
| PD | input | power-down, high stops the macro; static |
| TRIM0..TRIM3 | input | trim code, 0.6% steps, code 8 is the centre; static |
| READY | output | high once VOUT is above 96% of 2.50 V, low below 92% |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
`signoff sim signoff/boost.toml BENCH` at the corner named. The whole sign-off
has not yet been run across every corner; rows not met or not run are listed
in `signoff/pending`.

| row | limit | bench, corner | figure |
|---|---|---|---|
| output error at code 8 | 2% (typical), 4.5% | regulate, tt | 4.40% (2.61 V, READY high), missed |
| output error at code 8, ss_cold | 4.5% | regulate, ss_cold | 20.6% (3.01 V), missed |
| ripple, 5 uA | 20 mV | ripple, tt | 82.6 mV peak to peak, missed |
| input current, 5 uA load | 70 uA | iq, tt | 21.3 uA (VOUT averaged 2.40 V in that run) |
| power-down current, no load | 200 nA | ipd, tt | 37.7 nA (VDD and VREF) |
| READY rising threshold | 95 to 97% | pg, tt / ss_cold / ff_hot | 95.97 / 95.97 / 95.93% |
| READY falling threshold | 91 to 93% | pg, tt / ss_cold / ff_hot | 91.75 / 91.76 / 91.73% |
| READY thresholds, 5 mismatch samples | as above | pg, tt | rise 95.59 to 96.40%, fall 91.39 to 92.25% |
| bias start-up | 2 us | startup, tt / ss_cold / ff_hot | 0.45 / 1.23 / 0.39 us |
| logic bench failures | 0 | logic (Icarus, RTL and gates) | 0 of 50 checks |

The pg bench feeds the comparator's bias pin from a 0.25 uA bench current in
place of the bias cell.

## Use

`make sim` builds the netlists and runs the whole macro at the typical corner,
from PD release to steady state, and prints VOUT and READY. `make check` runs
the scripts' tests and then the sign-off.

The sign-off tool `signoff` must be installed. `make check` runs
`signoff run signoff/boost.toml`, and only a last line of `SIGNOFF PASS` means
that the macro is signed off. Rows that are not met yet, and parts not built
yet, are listed with their reasons in `signoff/pending`, which `.ci/run`
prints first.

Tools used: ngspice, xschem, Yosys, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`, plus Debian's python3 with numpy and pytest, which `.ci/run`
installs.
