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
     - RUN waits for the counter and BIAS_OK, REFSS ramps from 0 after RUN, and
       the amplifier starts with FB above REFSS.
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
     - Deep n-well on VDD; the kit's p-well/deep n-well and deep
       n-well/substrate diodes are in the doubler's netlist.
     - ``stress`` (power-up and wake); LVS of the drawn core
   * - 8
     - PD as the only reset lets the flops power up at random on a supply ramp
       with PD low.
     - moderate
     - Asynchronous reset is PD or not BIAS_OK.
     - ``logic`` bench power-up case; ``startup`` with PD low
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
       model's pump resistance.
     - fault entry, with the model

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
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
   * - 13
     - The logic runs on VDD, which is exactly 1.98 V at ff_hot, so any
       capacitive kick of a switching node above VDD or below VSS puts more
       than 1.98 V across a 1.8 V device of a standard cell.
     - serious
     - Open. The suggested fix is a logic rail about 0.2 V below VDD with
       level checks at its boundaries and a flow corner at that voltage.
     - ``stress`` includes every standard-cell transistor; listed pending
   * - 14
     - The model's trim sweep against temperature has neither a bench nor
       parameters at 27 C and 1.8 V for each process, so a sweep could be
       flat and still pass ``model_wake``.
     - moderate
     - The model's parameters come from block runs at -40, 27 and 85 C and
       at the supply limits for each process, and a make target runs the
       tester and the 16-code sweep on the model.
     - the model, not built yet; listed pending

Change: the amplifier idles until RUN
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Resistors in each source of the input pair sized for Itail/Gm1 = 2 V
       drop 0.9 V each. At ss_cold with both inputs at 1.2 V the tail is left
       with 40 mV and carries half its current; with REFSS at 0 V and FB at
       0.63 V at RUN the pair carries 92 nA, so the slew is 0.03 to 0.48 V/us.
     - moderate
     - One resistor between the two sources with a tail sink on each side,
       which drops no DC voltage; the idle state presets the first stage to
       the side that keeps the pass off.
     - ``ea_open`` slew at ss_cold; ``wake`` at every corner
   * - 16
     - The same degeneration multiplies the first stage's mismatch at the
       input by ten: about 21 mV offset sigma against 2 mV.
     - moderate
     - Degenerate only to Itail/Gm1 of 0.5 to 1 V.
     - ``regulate`` and ``trim`` with mismatch samples
   * - 17
     - While NG descends the pair is in its linear range, so NG falls at
       (Gm1/Cc) times the input difference; pass turn-on comes 2.7 to 4.1 us
       after RUN and wake at ss_cold is about 8 us, not 6.5 us.
     - moderate
     - The wake budget uses the linear rate; Itail/Gm1 of 0.5 to 1 V gives the
       same times as 2 V.
     - ``wake`` at ss_cold and ff_hot
   * - 18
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
--------------------------------------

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
   * - 19
     - With the amplifier idle on IDLE, PD left the pass device off and VREG
       floating, so the pump's power-down state had no defined supply.
     - moderate
     - The amplifier gained a HOLD pin. PD pulls NG low (pass device on, VREG
       at VDD, as in the plan of record) and HOLD, driven by the logic as
       ``not PD and not RUN``, pulls NG high from PD release until RUN.
     - ``wake`` and ``stress``; the logic bench checks HOLD in every state
   * - 20
     - The kit's deep n-well diode models stall ngspice in the whole macro, so
       no macro run finished with them in place.
     - serious
     - The diodes were taken out of the simulated doubler; the deep n-well
       stays tied to VDD. The junction check of finding 7 is open.
     - listed pending (``dnw-diodes``)
