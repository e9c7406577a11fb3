Design review
=============

The plan of record was reviewed before design work by reviewers who had no
part in it, working cases by hand. A second set of cases came from a later
reading of the plan, and a change to the plan (the amplifier idles until RUN)
was reviewed in the same way by a reviewer given only the specification and
the changed plan. Each finding is listed with its severity, the fix or the
reason for none, and the test or run that covers it. Where the run has not yet
passed, the row in ``signoff/pending`` says so.

Plan of record
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Loop sense inverted (REFSS on the non-inverting input): a 10 mV fall
       of VOUT closes the pass device, so VOUT runs to a rail.
     - serious
     - FB drives the non-inverting input and REFSS the inverting one, so OUT
       (NG) rises with FB.
     - ``regulate`` at every corner, ``loop``
   * - 2
     - Two integrators below crossover (the plant's pole at 8 to 15 kHz and
       the Miller pole at a few hundred Hz) leave about 5 degrees of phase
       margin at a 100 to 300 kHz crossover.
     - serious
     - PI compensation: a nulling resistor in series with the Miller
       capacitor puts a left-half-plane zero near a quarter of the crossover.
     - ``loop`` at 1 uA and 5 uA at every corner; planted fault with the
       resistor shorted
   * - 3
     - The undershoot is set by the crossover, not by the pump's output
       resistance: 154 mV at 100 kHz against 80 mV.
     - serious
     - Crossover at least 300 kHz at 1 uA and ss_cold, at most 1 MHz at 5 uA
       and ff_hot.
     - ``load`` (undershoot, overshoot, settling); ``loop`` prints the
       crossover at both loads
   * - 4
     - Dead time between the plate drivers dumps 0.7 to 5 pC an edge back
       from VOUT: 36 to 135 mV spikes and 50 to 110 uA of extra input current.
     - serious
     - Matched antiphase driver chains with no dead time, plate edges crossing
       within 0.3 ns, reversion at most 0.3 pC an edge.
     - ``ripple`` and ``iq`` at typical, then every corner
   * - 5
     - A soft start released by PD runs ahead of the pump, so VOUT heads for
       3.5 to 3.9 V at wake.
     - serious
     - RUN waits for the counter and BIAS_OK. The soft start from 0 V that
       this row first planned was replaced by the hold loop of findings 12
       and 19.
     - ``wake`` prints the VOUT peak at every corner; ``stress`` covers cold
       and warm wake
   * - 6
     - A supply ramp-down in PD leaves VOUT at 2.5 V with no discharge path.
     - serious
     - pdswitch ties VOUT to VDD through a 5 V PMOS in PD.
     - ``stress`` includes a supply ramp-down in PD
   * - 7
     - Deep n-well on VOUT forward-biases the p-well junction in PD and at
       every cold start.
     - serious
     - Deep n-well on VDD. The kit's p-well/deep n-well and deep
       n-well/substrate diodes stall ngspice in the macro, so they are out of
       the simulated doubler and the stress bench's VREG - VDD stands in for
       them (finding 17).
     - ``stress`` (power-up and wake); LVS of the drawn core ties the deep
       n-well to VDD and the p-well to VREG, but Magic extracts no device for
       either junction, so LVS does not check them
   * - 8
     - PD as the only reset lets the flops power up at random on a supply ramp
       with PD low.
     - moderate
     - Asynchronous reset is PD or not BIAS_OK.
     - ``logic`` bench power-up case; ``startup`` with PD low
   * - 8a
     - On a supply ramp with PD low, BIAS_OK follows VDD before the bias
       delivers current, so READY can rise with VOUT near ground.
     - minor
     - None (``bias-overshoot``); PD is held high until VDD is valid.
     - no bench
   * - 9
     - The soft-start resistor stays on VREF in PD and draws 1.2 uA.
     - serious
     - RUN low opens the resistor at its VREF end, then shorts REFSS.
     - ``ipd`` counts VDD and VREF currents
   * - 10
     - The trim bench alone would take 45 minutes of CI on 8 cores.
     - serious
     - Short trim runs averaged over a few microseconds; ``.ci/run`` prints
       the whole run's time.
     - ``.ci/run``'s time on 8 cores
   * - 11
     - A tenfold smaller flying capacitor hardly moves the undershoot, so the
       planned fault would not fail ``load_undershoot``.
     - moderate
     - The fault is aimed at ``function`` (headroom at ss_cold) and moves the
       model's pump resistance. As built, the drawn pump has 7.8 kohm at tt
       (model bench), so ten times less flying capacitance (69 kohm) still
       leaves headroom at ss_cold: VOUT read 2.554 V, a 2.17% error inside
       the 4.5% of ``function``, while it was still falling through the
       window (27.4 mV of drift). The fault is therefore aimed at
       ``regulate_drift``.
     - fault ``core_cfly_small`` (``regulate_drift``); the model bench's
       ``pump_rout_ohm`` (69.4 against 7.8 kohm at tt)

Review of the first cut
-----------------------

The first cut of the whole macro was read cell by cell and run at tt with the
regulation nodes saved. The plan was fixed where it was at fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The wake winds the loop up. With the pass device held off until RUN,
       the pump drains VREG into the output at RUN (VREG 1.8 to 0.57 V), the
       amplifier winds NG to a rail once REFSS passes FB, and VOUT overshoots
       to 2.93 V at tt (3.11 V at ss_cold) and settles 16 us after PD.
     - serious
     - VOUT is tied to VDD until RUN, REFSS follows FB while RUN is low and
       rises from there, the amplifier's input range reaches 0.7 V and it
       slews at least 1 V/us both ways. The hold loop of finding 19 sets NG
       at RUN.
     - ``wake`` (``wake_us``, ``vout_peak_v``, ``vreg_min_v``) at every
       corner, with the project row ``wake_peak`` at 2.55 V; ``stress``
   * - 13
     - Steady-state figures were read inside the wake's tail, so the +4.4%
       error and the 82.6 mV ripple of the first cut were the wake's, not the
       loop's.
     - serious
     - Every steady-state window starts after the wake has ended at that
       corner, and each deck prints its window's drift (``drift_mv``), held
       by a project row at 1 mV.
     - drift rows on ``regulate``, ``ripple``, ``iq``, ``wake``, ``load``,
       ``loop`` and ``trim``
   * - 14
     - Simulation cost: 84 CPU-s per microsecond of macro at tt, three
       quarters of it in the 350 divider units.
     - serious
     - The divider is about 20 kit resistors with their lengths set for the
       head resistance, and its tap tree takes TRIM directly, so the logic
       has no decoder.
     - the side-by-side cost run recorded in ``notes/``; ``.ci/run``'s time
   * - 15
     - Loop crossover near 205 kHz at tt and 5 uA, below the planned 300 kHz,
       so the undershoot is near 75 mV against 80 mV.
     - serious
     - Crossover at least 300 kHz at 1 uA and ss_cold through the
       amplifier's mid-band gain.
     - ``loop`` (``stability``, ``fc_khz``) and ``load`` at every corner
   * - 16
     - Measurements that cannot fail: the startup ramp case was clamped to
       0 us, and decks printed from failed ``meas`` results.
     - moderate
     - The ramp case is timed from the supply at 90% and printed signed;
       the macro decks write their waveforms and a tested script computes
       every figure, printing nothing when a vector or window is missing.
     - ``startup``; ``tests/test_measure.py``
   * - 17
     - Nothing checked that the doubler's p-well (VREG) stays below its deep
       n-well (VDD) once the kit's well diodes were out of the simulation.
     - moderate
     - ``stress`` prints the largest VREG - VDD over its cases, held by a
       project row at 0.4 V.
     - ``stress``
   * - 18
     - Schematics wired by labels only with no symbols and no core schematic,
       a 1561-line divider with no generator, "mohm" for megaohm, and a
       configuration comment citing a missing test.
     - moderate
     - The divider is short enough to draw by hand; comments say Mohm; the
       configuration comment is true. A symbol for each cell and the core
       schematic come with the layout.
     - reading; LVS of the drawn core
   * - 23
     - The logic's state was wrong in the macro runs: under gear with
       abstol 1e-9 the counter and both synchroniser flops changed state at
       a falling clock edge with their inputs steady, and RUN fell 4.85 us
       after it rose.
     - serious
     - Solver settings chosen by the ``ctrl`` bench, which compares the kit
       cells' edge times with the RTL's at the three corners; every macro
       bench prints ``run_falls``, held at 0 by a project row. Under trtol=50
       the counter still lost a clock inside the macro at ss, 27 C and 1.8 V
       and in a mismatch sample at tt, which the ``ctrl`` bench alone did not
       show, so every bench runs under trtol=30 and every macro bench prints
       ``count_errors``, its runs whose RUN did not rise 18 or 19 clock rises
       after BIAS_OK.
     - ``ctrl`` (``edge_errors``) at every corner; ``run_falls`` and
       ``*_count`` rows on every macro run

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Nothing put NG near the pass device's threshold at RUN, so the pump
       drives 200 uA into the output and VOUT passes 2.55 V 0.2 us after RUN.
     - serious
     - While HOLD is high the amplifier's + input takes 0.96 of VREG, so the
       amplifier closes a loop around the pass device alone and holds VREG at
       VDD/2; at RUN the input returns to FB, which equals REFSS.
     - ``wake`` at every corner
   * - 20
     - An ``.ic`` near steady state is a wake of its own, since the operating
       point has no pump and the amplifier starts at a rail.
     - serious
     - Every steady-state bench starts from PD release.
     - drift rows
   * - 21
     - The cost budget is marginal, and the trim search alone costs about
       90 CPU-minutes.
     - moderate
     - Fewer logic cells as well as the divider's cut; the trim bench
       computes the code from one code-8 run and its tap ratios and confirms
       it in one run; the supply is stepped within one run at each
       temperature.
     - the side-by-side cost note; ``.ci/run``'s printed time
   * - 22
     - On a supply ramp-down in PD the pass device cannot discharge VREG
       below about 0.65 V, which forward-biases the p-well to the deep n-well.
     - moderate
     - ``stress`` includes the ramp-down in its VREG - VDD figure; where it
       misses 0.4 V the case stays pending with its figure.
     - ``stress``

Review of the revised cells
---------------------------

Building the revised plan changed it in six places: the divider's taps are
chosen by a transmission-gate tree that the TRIM pins drive directly, so the
logic has no decoder; HOLD is the complement of RUN and is high in PD too;
the amplifier's hold loop has, besides the 1 uA bleed, a pull-down on VREG
driven by a copy of its second stage; its input clamps are opened in PD; the
soft start's time constant is about 1.1 us instead of 0.55 us; and every
macro run uses ``method=gear reltol=1e-4 noopiter``. A reviewer who had no
part in the change was given the specification and the changed plan, read the
project's waveforms and made three short runs of its own. The findings, and
one found while assembling, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The hold state leaves the flying capacitors off their running charge
       (C1 at VDD, C2 at 0 V), so the first plate edges at RUN draw VREG from
       1.11 to 0.81 V within 15 ns at tt, the drivers stall, the loop opens
       the pass device fully and VOUT runs 162 mV above the reference ramp at
       ss_cold. The slower soft start hid the surge, it did not remove it.
     - serious
     - The pump's clock starts four clocks before RUN, while VOUT is still
       tied to VDD and the hold loop keeps VREG at VDD/2, so that both
       capacitors reach their running charge before the loop closes.
     - ``wake`` at every corner (``vout_peak_v``, ``vreg_min_v``); the logic
       bench checks the four pump pulses up to RUN
   * - D2
     - The hold loop was tuned with RUN 2.5 us after PD release, but in the
       macro RUN comes 1.9 us (tt) to 2.0 us (ss_cold) after it, when VREG
       is still 0.95 V (0.85 V aimed) at tt and falling at 1.5 V/us at
       ss_cold, so NG is not at its working point at RUN.
     - moderate
     - Open. Eight changes inside the amplifier that act only in HOLD did
       not settle it at ss_cold, where the amplifier is biased only about
       0.8 us before RUN (``notes/loop-hold-settling-attempts.md``). BIAS_OK
       rises before the amplifier receives its current. A check on the
       delivered current, run in the macro, left VREG at RUN 193 mV above
       its aim at tt, 44 mV below it at ss_cold and 18 mV above it at
       ff_hot (wake bench, schematic, branch ``bias-check``), and it was not
       adopted, because it moved the wake at ss_cold to 7.93 us and its
       steady windows into the loop's tail (note "Bias: the
       delivered-current check in the macro"). The wake meets its rows at
       every corner meanwhile.
     - ``wake``; listed in ``signoff/pending`` (``hold-ringing``,
       ``bias-overshoot``)
   * - D3
     - On a supply ramp-down in PD the tie's gate drive comes from HOLD at
       VDD level and is lost below about 0.8 V, so VOUT stays 0.75 V above
       VDD at the end of the ramp at tt and NG falls to -0.44 V.
     - minor
     - None. The tie run alone with its gate held at VSS by a source leaves
       VOUT 0.68 to 0.76 V above a collapsed supply in the kit's tt, ss and
       ff sections, so the residual is the tie's own threshold, not the lost
       drive: below it no MOS device in the macro can conduct. A bleed fast
       enough for a 10 us ramp would draw about 18 uA in PD against 200 nA
       (``notes/pdswitch-ramp-down-threshold.md``). No overstress was shown
       on the ramp (1.93 V at tt).
     - ``stress`` at every corner; the tie's analysis deck in the note
   * - D4
     - In PD the tap held the amplifier's + input at VDD, and the source
       clamp M32 passed 360 nA from STAGE1 into REFSS and the divider:
       397 nA of power-down current at tt against 200 nA.
     - serious
     - A PD-opened switch in series with each clamp; 39.4 nA at tt.
     - ``ipd``

Proposed logic rail (not adopted)
---------------------------------

The overstress row fails on the kit's standard cells, whose stack and latch
nodes are kicked about 0.45 V past a rail by their own edges. A change was
proposed that moved the logic to a rail VL made from VREF by a native NMOS
follower (nfet_03v3_nvt, about 5 pF on VL), with level shifters on VDD for
RUN, HOLD and READY and VDD-level inputs going straight into the cells. A
reviewer who had no part in it was given the specification and the proposal
alone, and showed the cases below with ngspice runs of the kit's cells and a
stand-in for ctrl (three counter flops, the decoder, the clock gate, a
synchroniser and one shifter) at the three corners. The change was not
adopted, and the overstress row stays pending (``logic-rail``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a 1 um follower drops VL from 1.18 V in PD to 0.96 V at
       1 uA of clocking current, where the cells' hvt PMOS (threshold 1.03 V)
       leave the counter stopped after 7 clocks, so RUN never rises. A 10 um
       device gives 1.00 V at 3 uA and a 30 ns clock-to-Q; no geometry of the
       native device holds 1.1 V at ss_cold.
     - serious
     - Not adopted. A regulated VL of at least 1.28 V at ss_cold is needed.
     - the reviewer's runs; listed pending (``logic-rail``)
   * - R2
     - In PD at ff_hot the follower holds VL at 1.39 to 1.49 V on the cells'
       estimated 13 nA of leakage, so a kicked stack node puts 1.81 to 1.91 V
       across a device, and the wide follower that R1 calls for reaches
       1.99 V.
     - moderate
     - Not adopted. The window the cells need (about 1.28 to 1.5 V) must hold
       at PD leakage and at clocking current.
     - the reviewer's runs
   * - R3
     - A VDD-level input held high on the top NMOS of a stack while the other
       inputs fall together puts 2.05 V gate to source on and3_1 at ff_hot
       with VL at 1.25 V (2.01 V on nand2_1, 1.99 V on a flop's D input).
     - serious
     - Not adopted. CLK, PD, PG and BIAS_OK must be brought down to VL
       before any kit cell.
     - the reviewer's runs
   * - R4
     - The level shifter's VL-level inverse is kicked to -0.11 V while its
       pull-down's drain is at VDD, 2.09 V gate to drain at ff_hot; the
       shifter did not switch at ss_cold with VL at 0.96 V.
     - serious
     - Not adopted. Cascoded pull-downs or 5 V devices, sized at the lowest
       VL.
     - the reviewer's runs
   * - R5
     - The kit's lowest cell library is ss_n40C_1v28, so the flow's slack at
       a VL of 0.96 to 1.14 V would describe logic that ngspice shows failing.
     - moderate
     - Not adopted. VL at or above 1.28 V at ss_cold.
     - the reviewer's runs
   * - R6
     - The native device's model has bins only at L = 0.5, 0.6 and 0.8 um,
       so "L = 0.5 um or more" stops ngspice at other lengths.
     - minor
     - Not adopted. One binned geometry, repeated for width.
     - the reviewer's runs

Proposed regulated logic rail (second proposal, not adopted)
------------------------------------------------------------

The second proposal kept ctrl's kit cells and gave them a rail VL of 1.28 to
1.50 V (aim 1.40 V) from a new cell: a pfet_01v8 pass device from VDD driven
by a single-stage OTA that compares VREF with 6/7 of VL, 10 pF of MOS
capacitance on VL as its intended dominant pole, and a native follower from
VREF holding VL in PD. CLK, PD, PG and BIAS_OK were to enter through
cross-coupled down-shifters with thick-oxide pull-downs, and RUN, HOLD and
READY to leave through up-shifters with thick-oxide pull-downs and
cross-coupled PMOS. A reviewer who had no part in it was given the
specification, the plan and the proposal alone, and ran the kit's devices
and cells (a ctrl stand-in of five dfrtp_1, two and3_1, dlclkp_1 and an
and2_1 clock gate) at the three corners, choosing the sizes that the
proposal left open. The change was not adopted; the overstress row stays
pending (``logic-rail``, ``notes/logic-rail-regulated-review.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CLK down-shifter sits ahead of ctrl's PD clock gate, so it
       toggles in PD: 315 nA at tt with the clock running (89 nA from VDD,
       227 nA from VL through the follower), against 200 nA, and VL sags
       from 1.355 to 1.307 V within 2 us.
     - serious
     - Not adopted at review. In the third attempt (block level, not in
       the macro) CLK is stopped by PD, BIAS_OK and VL_OK in a thick-oxide
       gate on VDD before its shifter. With the clock running in PD the
       rail, shifters and ctrl draw 0.50 nA at tt, 0.36 nA at ss_cold and
       3.77 nA at ff_hot from VDD and VREF, and CLK_L stays still.
     - the reviewer's runs; ``logic_rail_ipd`` at three corners (runs
       of ``benches/logic_rail.toml`` on commit b788db9, schematic)
   * - L2
     - The rail oscillates: 3.33 MHz at tt with 0.96 V on the pass gate and
       65 mV on VL, 4.2 MHz at ff_hot; loop phase margin 3 to -28 degrees at
       tt and 9 to -36 at ff_hot from 0 to 50 uA, because the OTA's
       high-impedance output at the pass gate is a second pole and the
       10 pF does not dominate.
     - serious
     - Not adopted at review. In the third attempt a MIM capacitor with a
       nulling resistor from the pass gate to VL gives 68.7 to 90.0 degrees
       at tt, 74.0 to 92.1 at ss_cold and 64.7 to 87.8 at ff_hot from the
       divider alone to 30 uA (crossover 388 to 671 kHz), and VL stays
       within 1.367 to 1.413 V while ctrl clocks on it at every corner.
     - the reviewer's runs; ``logicrail_loop`` and ``logic_rail_block`` at
       three corners (runs of ``benches/logic_rail.toml`` on commit
       b788db9, schematic)
   * - L3
     - The up-shifter's thick-oxide pull-down drain is kicked to -0.45 to
       -0.50 V by its own gate's falling edge, and drives the gate of a
       1.8 V output inverter on VDD: 2.28, 2.07 and 2.48 V gate to source
       at tt, ss_cold and ff_hot.
     - serious
     - Not adopted at review. In the third attempt every device of the
       shifters and the clock gate is thick oxide, and the block bench
       checks every 1.8 V device of the rail (9) and of ctrl on VL (412)
       through power-up, wake, PG, PD entry and both supply ramps: at most
       1.833 V at tt, 1.782 V at ss_cold and 1.766 V at ff_hot.
     - the reviewer's runs; ``logic_rail_block`` at three corners (runs
       of ``benches/logic_rail.toml`` on commit b788db9, schematic)
   * - L4
     - In PD at ss_cold the follower holds VL at 1.174 V (1.249 V even at
       1 pA), below the proposal's own 1.28 V floor, which it applied to PD
       too; the state was still held.
     - moderate
     - Not adopted at review. In the third attempt a switch holds VL at
       VREF (1.200 V at every corner) in PD and until BIAS_OK, ctrl's state
       held on it, and a comparator holds ctrl's clock and reset until VL
       passes 1.30 V: VL is 1.363 to 1.386 V at the first clock after the
       reset's release. VL sags to 0.80 V at ss_cold after BIAS_OK while
       ctrl is held in reset.
     - the reviewer's runs; ``logic_rail_block`` and ``logic_rail_ipd`` at
       three corners (runs of ``benches/logic_rail.toml`` on commit
       b788db9, schematic)
   * - L5
     - The VDD-domain inverter of the CLK down-shifter overshoots to
       1.988 V at ff_hot with 0.5 ns clock edges through 50 ohm.
     - minor
     - Not adopted at review. In the third attempt the clock gate has no
       1.8 V device, so the overshoot reaches no thin oxide; the block
       bench drives CLK with 1 ns edges through 1 kohm, not the review's
       0.5 ns through 50 ohm.
     - the reviewer's runs; ``logic_rail_block`` at three corners (runs
       of ``benches/logic_rail.toml`` on commit b788db9, schematic)

The reviewer also reported, without a finding: in the run with the clocked
stand-in VL stayed within 1.385 to 1.440 V at tt, 1.419 to 1.428 V at
ss_cold and 1.386 to 1.428 V at ff_hot, and the shifters switched at every
corner; the down-shifter's pfet_01v8 saw 1.87 V at most, about 1.96 V if VL
reached 1.50 V (not run); at ff_hot the off pass device leaks about 6 nA,
and with less cell leakage than that VL would rise towards VDD; VDD drew
1.07 uA in static PD at ff_hot, not traced. Not run by the review: the wake
with a real bias cell, the supply ramp, PD entry and ramp-down, the kit
cells' own kicks on VL, the drivers taking CK_RUN at VL level, the flow at
the new library corners, mismatch and the simulation cost.

A third attempt took the fixes in the table and was run at block level
only, with ctrl's kit netlist on VL, the next stages of RUN and HOLD and the
bias cell, at the three corners. It meets every case above there, and
ctrl's edges (RUN, HOLD, CK_RUN and READY) match the RTL (the note "Logic
rail, third attempt at block level"). It is not in the macro, so the
overstress row stays pending (``logic-rail``).

Third logic rail in the macro (review of its integration)
---------------------------------------------------------

Before the third attempt went into the macro, a reviewer who had no part in
it was given the specification, the kit notes and the plan of the change
(the design and integration sections of the note "Logic rail, third attempt
at block level", without its figures). The reviewer put the rail, the clock
gate and the six shifters into a copy of the top level, gave the rail a bias
branch of its own (a copy of the IBN_CMP output device), and ran the macro
fixture at code 8 and 5 uA with the kit's corner headers, on the core's
schematic rather than its extracted layout, at commit 171e909 (before the
bias cell's power-down fix). The change was not adopted, and the rows below
stand open in ``signoff/pending`` (``logic-rail``). Every figure is the
reviewer's run of its own decks, schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_cold the wake grows from 5.15 to 8.23 us (3.1 us, against the
       plan's 1.8 us). BIAS_OK opens the floor switch while NG is still at
       VDD, so VL sags from 1.20 to 0.79 V and VL_OK comes 1.91 us after
       BIAS_OK; RUN to READY also takes 4.20 against 3.10 us. The trim
       bench's first crossing window at 1.62 V and -40 C then opens before
       READY (9.21 us), and the steady and load windows drift 4.43 and
       20.6 mV against 1 mV.
     - blocking
     - None yet. Hand VL from the floor switch to the pass device without a
       sag (the switch kept on until NG has come down, or more tail current
       until VL_OK), or windows tied to each corner's wake.
     - the reviewer's decks ``steady_vl_ss_cold``, ``load_vl_ss_cold`` and
       ``macro_wake_ss_cold_long``; listed pending (``logic-rail``)
   * - V2
     - Every macro bench counts clocks from the macro's BIAS_OK to RUN and
       accepts 18 or 19. With the rail the count is 30 at tt, 37 at ss_cold
       and 27 at ff_hot, so ``count_errors`` fails on the eight benches that
       read it.
     - moderate
     - None yet. Count from ctrl's own enable input (BIAS_OK and VL_OK).
     - the reviewer's ``macro_wake`` decks with ``clocks.py``; listed
       pending (``logic-rail``)
   * - V3
     - After a supply ramp from 0 V in 2 us with PD low at ss_cold, VL is
       0.79 V at BIAS_OK and dips to 0.63 V. The HOLD up-shifter keeps its
       random power-up state, so HOLD stays low until 3.24 us and VOUT is not
       tied to VDD (0.52 to 0.66 V, 1.51 V by RUN).
     - minor
     - None yet. A defined power-up state for each up-shifter.
     - the reviewer's deck ``macro_ramp_pd_low_ss_cold``; listed pending
       (``logic-rail``)
   * - V4
     - At PD entry the floor switch dumps about 2 pC of VL into VREF (29.8,
       35.1 and 23.1 uA peaks at tt, ff_hot and ss_cold, VREF up 3.5 mV
       through the benches' 100 ohm), and in PD ctrl's leakage (2.5 nA at
       ff_hot) comes from VREF.
     - minor
     - None yet. A series resistor in the switch, or the reference's sink
       current stated in the pins table.
     - the reviewer's ``macro_wake`` decks; listed pending (``logic-rail``)
   * - V5
     - With the rail, ctrl's worst device falls from 2.360 to 1.763 V at
       ff_hot, but the row still fails: the bias cell's XM11 reaches 2.261 V
       at PD entry, pgcomp's XM15 2.111 V and the bias's XM5 2.070 V at PD
       release, the divider's XM57 2.011 V at ramp-down and the rail's own
       bias branch 2.069 V at PD release.
     - blocking for the change's purpose
     - The bias cell's kick at PD entry is fixed since (note "Bias: CHECK_B
       and START kicked below VSS at PD entry"); its PD-release peak and
       those of pgcomp and the divider at ff_hot are open.
     - the reviewer's ``stress_vl_ff_hot`` deck; the stress bench, which
       prints each cell's worst pair; listed pending
       (``boost:spec:overstress``)

The reviewer also worked cases that held: with ctrl switching, VL ripples 8.4
to 9.5 mV above 1.390 V and VL_OK never fell; VREG minus CK_RUN stayed
within 0.23 V in the macro runs, and the drivers' first inverter draws up to
27.3 uA at ff_hot only if VREG reached VDD with CK_RUN high, which no run
showed; RUN falls and HOLD rises 3.9 to 9.1 ns after PD entry with no CK_RUN
edge in PD; a supply step from 1.62 to 1.98 V in 1 us lifts VL to 1.530 V at
ss and -40 C with ctrl's worst device at 1.883 V; VDD draws 33.7 uA in run
at tt against 22.6 uA without the rail, and 8 nA in PD; and the rail needs
its own bias branch, because sharing IBN_CMP leaves pgcomp 177 nA and the
rail 76 nA. Not run by the review: the extracted core, mismatch (the VL_OK
comparator's margin of about 70 mV), the trim bench with its picked code,
the loop bench, the stress scenario at tt and ss_cold, and races inside ctrl
on VL.

Earlier project reviews
-----------------------

The rows below come from reviews held within the project before the first
cut was reviewed. Rows B1 to B4 and C1 concern the first cut's idle scheme
(the pass device held off from PD release until RUN), which findings 12 and
19 replaced with the hold loop.

Second reading of the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With PD holding NG at 0 V, an undegenerated Miller amplifier slews NG
       at about 0.2 V/us, so when RUN starts the pump about 2 us after PD
       release the pass device is still fully on and at ff_hot the pump drives
       VOUT towards 3.96 V.
     - serious
     - The amplifier idles until RUN with NG pulled to VDD (pass off), driven
       by a new logic output IDLE = not RUN; its input pair is degenerated to
       speed the descent of NG after REFSS crosses FB. A project row holds the
       wake peak to 2.55 V.
     - ``wake`` (``wake_peak`` row) at every corner; ``stress``
   * - A2
     - The logic runs on VDD, which is exactly 1.98 V at ff_hot, so any
       capacitive kick of a switching node above VDD or below VSS puts more
       than 1.98 V across a 1.8 V device of a standard cell.
     - serious
     - Open. The suggested fix is a logic rail about 0.2 V below VDD with
       level checks at its boundaries and a flow corner at that voltage.
     - ``stress`` includes every standard-cell transistor; listed pending
   * - A3
     - The model's trim sweep against temperature has neither a bench nor
       parameters at 27 C and 1.8 V for each process, so a sweep could be
       flat and still pass ``model_wake``.
     - moderate
     - The model's parameters come from the model bench's block runs at
       -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V for each process, kept
       as one table per process by ``make model-tables``, and the model reads
       every parameter linearly in temperature and supply between them. The
       trim tester and the 16-code sweep run on these tables, so the sweep
       shows the blocks' own temperature coefficient (+5 to +7 ppm/C at the
       picked code 8, mostly the amplifier's offset). In CI the model bench
       takes the corner's own parameters and holds the table to them within
       1%.
     - the model bench (``model_wake``, and ``model_table`` at 0% at tt,
       ss_cold and ff_hot in the runs ``model-tt-ci`` and ``model-ff_hot-ci``
       on commit 24c48c7 and ``model-ss_cold-ci`` on commit 058fa5c);
       ``make model-tables`` (tables of commit 77fe007, written again
       unchanged from the block runs ``model-tables-tt`` and
       ``model-tables-ss-ff`` on commit 5f2774a) and
       ``make trim-sweep`` (``doc/trim_sweep.md``, tables of commit
       24c48c7), outside CI

Change: the amplifier idles until RUN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Resistors in each source of the input pair sized for Itail/Gm1 = 2 V
       drop 0.9 V each. At ss_cold with both inputs at 1.2 V the tail is left
       with 40 mV and carries half its current; with REFSS at 0 V and FB at
       0.63 V at RUN the pair carries 92 nA, so the slew is 0.03 to 0.48 V/us.
     - moderate
     - One resistor between the two sources with a tail sink on each side,
       which drops no DC voltage; the idle state presets the first stage to
       the side that keeps the pass off.
     - ``ea_open`` slew at ss_cold; ``wake`` at every corner
   * - B2
     - The same degeneration multiplies the first stage's mismatch at the
       input by ten: about 21 mV offset sigma against 2 mV.
     - moderate
     - Degenerate only to Itail/Gm1 of 0.5 to 1 V. The loads then weigh
       twice their threshold at the input (4.7 mV sigma). A third attempt
       with Gm1 doubled, Cc and Rz matched to it and 48/2 loads gave 1.94 mV
       at tt from the kit's matching constants, but 2.98 mV from the five
       fixed-seed samples, and is not adopted (slew at ff_hot, phase margin).
     - ``regulate`` and ``trim`` with mismatch samples; ``ea_open`` with five
       samples and each device's share; listed in ``signoff/pending``
       (``ea-offset``)
   * - B3
     - While NG descends the pair is in its linear range, so NG falls at
       (Gm1/Cc) times the input difference; pass turn-on comes 2.7 to 4.1 us
       after RUN and wake at ss_cold is about 8 us, not 6.5 us.
     - moderate
     - The wake budget uses the linear rate; Itail/Gm1 of 0.5 to 1 V gives the
       same times as 2 V.
     - ``wake`` at ss_cold and ff_hot
   * - B4
     - At 1 V/us the amplifier's current exceeds its 6 uA budget (about 9 uA).
     - minor
     - Lower Itail/Gm1 to 0.5 to 1 V, which brings the tail to 1 to 2 uA.
     - ``iq`` at typical

The reviewer of the change also worked cases that held: PD entry and a
supply ramp-down in PD with VREG floating stay within the 1.98 V limit
(VREG peaked at 1.52 V, clamped by the junctions), a pump start at ff_hot
with VREG at 1.98 V peaks at 1.88 V, and IDLE stays high under every reset.
Those runs used the reviewer's own device sizes, not the project's cells.

Changes made during the first assembly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two further changes were made while the macro was first assembled. Neither
has had its own review yet, and both stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the amplifier idle on IDLE, PD left the pass device off and VREG
       floating, so the pump's power-down state had no defined supply.
     - moderate
     - The amplifier gained a HOLD pin. PD pulls NG low (pass device on, VREG
       at VDD, as in the plan of record) and HOLD, driven by the logic as
       ``not PD and not RUN``, pulls NG high from PD release until RUN.
     - ``wake`` and ``stress``; the logic bench checks HOLD in every state
   * - C2
     - The kit's deep n-well diode models stall ngspice in the whole macro, so
       no macro run finished with them in place.
     - serious
     - The diodes were taken out of the simulated doubler; the deep n-well
       stays tied to VDD. The junction check of finding 7 is open.
     - listed pending (``dnw-diodes``)
