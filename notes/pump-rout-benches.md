# Pump resistance read against a rippling VREG

The core's output resistance bench read 4.80 kohm at tt on the extracted core, while the model bench read 7.8 kohm
and two flying capacitors of 6.34 pF at 10 MHz give 1/(2 f C) = 7.89 kohm. The bench held VREG with the pass device in
saturation, its gate stepped through 100 kohm, and took the resistance from the mean of 2 VREG - VOUT.

## Cause

A pass device in saturation feeds VREG as a current source, so every clock edge takes the flying capacitor's charge
and the other bottom plate's charge out of VREG at once, and the pass device then recharges it over the half period.
VREG is therefore a sawtooth whose step grows with the load, and both the charged top plate and the high bottom plate
follow it up to its peak at the next edge. The pump converts the peak, while the bench averaged the whole sawtooth.
Each load level's mean sat further below the peak, so the extra drop at the heavier load was hidden.

| load | VREG mean | VREG before an edge | VREG peak to peak | 2 VREG - VOUT on the mean | on the level before an edge |
|---|---|---|---|---|---|
| 5 uA | 1.2533 V | 1.2716 V | 37 mV | 25.2 mV | 61.7 mV |
| 15 uA | 1.2841 V | 1.3237 V | 76 mV | 73.1 mV | 152.4 mV |

Between the loads, twice the gap between the mean and the level before an edge grew by 42.6 mV, which is 4.3 kohm
that the mean did not see. Against the level before an edge the figure is 9.1 kohm, higher than with a held VREG,
because the plates follow the ramp and the pump's charge then flows through the switches for the whole half period.
Neither figure is the pump's own resistance, because both depend on the pass device and the capacitance on VREG.
The flying capacitors were not larger than assumed, since the extracted core has four 28 um units on each flying node,
as the schematic has.

## Fix

The bench now holds VREG at 1.27 V with a bench source through 10 ohm, with the pass gate tied to VDD, and reads the
resistance from the change of VOUT's mean between 5 and 15 uA, as the model bench does. The source's 10 ohm adds
40 ohm to the figure. VREG's ripple is then 4 mV at both loads. Each level lasts 10 us, with its last 4 us read, and
the corner-keyed gate voltages are no longer needed. The arithmetic moved into the measurement script, with tests.

| corner | before, extracted | after, extracted | after, schematic |
|---|---|---|---|
| tt | 4.80 kohm | 7.65 kohm | 8.12 kohm |
| ss_cold | 5.55 kohm | 8.04 kohm | not run |
| ff_hot | 4.98 kohm | 8.26 kohm | not run |

The drift between the halves of each window is below 0.01 uV at every corner. With the same bench at the model bench's
levels, the extracted core gives 8.03 kohm at 1.2 V and 7.38 kohm at 1.4 V, against the model's 8.01 and 7.40 kohm.
The model's 7.8 kohm is its straight-line interpolation between those levels at 1.27 V, which lies 0.15 kohm above
the direct figure because the resistance falls less steeply as VREG rises.

The extracted figure at tt lies 3% below 1/(2 f C). Sampled 1 ns before each bottom-plate edge, the flying capacitor's
swing gives 2 f C dV = 6.03 uA at the 5 uA load and 15.35 uA at 15 uA, so about 1.0 uA and 0.35 uA are lost at the
edges. The loss falls as VOUT falls, which lowers the incremental figure. On the schematic the loss is 0.45 and
0.31 uA, and with each loss added back to its load both netlists give 8.2 kohm, so the loss accounts for the 6%
between the schematic and the extracted figures. At ff_hot the figure is 7%
below 1/(2 f C) of the low-capacitance corner (8.92 kohm), and that loss was not examined.

## Runs

The new bench is the one of commit 6dcd2a3 and the old one that of 4a0d42b, each run after `make netlist layout`.

| figure | command | netlist |
|---|---|---|
| old bench, 4.80 kohm | `signoff sim signoff/core.toml core_rout --corner tt` at 4a0d42b | extracted |
| VREG sawtooth table | that run's deck with VREG, VOUT, the plates and the flying nodes saved, `ngspice -b` | extracted |
| new bench, three corners | `signoff sim signoff/core.toml core_rout --corner tt` (and `ss_cold`, `ff_hot`) | extracted |
| new bench, schematic | `signoff sim signoff/core.toml core_rout --corner tt --schematic` | schematic |
| 1.2 and 1.4 V levels | the tt deck with `vreg` set to 1.2 and 1.4, `ngspice -b`, then `measure.py core_rout` | extracted |
| edge loss | the tt deck with the flying node and bottom plate saved, `ngspice -b` | extracted, schematic |
