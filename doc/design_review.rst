Design review cases
===================

Cases found by reading the plan and the specification, each worked through the design and kept
where it held. The table gives the failing case, its severity, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm core also rests near zero current. If the start-up fails, the reference
       current is leakage, which follows VDD and settles with it, so a t95 taken against the ramped
       run's own final value reads 0 and the start-up row passes with a dead macro.
     - serious
     - The startup bench takes the live current from a second biasgen in the same deck whose core
       is forced on, at the same corner and supply, and times t95 against that. A ramped core that
       does not reach the live current leaves the measure without a crossing, and the run fails.
     - startup bench (startup row, both ramps, every corner)
   * - R2
     - The comparators of half A decide after A's sample freezes, watching VIN live through the
       mux. SAMPLE had no defined meaning; a user who moves to the next pixel at the freeze can
       flip D1 (0.40 V frozen, then 0.80 V gives D1 = +1 and code 128 instead of 25), and the
       staircase, stepping by only 8 LSB, would never show it.
     - serious
     - SAMPLE is defined as one clock from the falling edge in the middle of phase 2, when D1 is
       latched and SELIN falls. VIN may change from its rising edge until the middle of phase 8
       and must be steady from there through the end of phase 1. The staircase steps on that edge,
       and the residue bench drives a full-scale VIN step on it in every cycle.
     - residue bench (residue_error row), convert bench, sequencer bench
   * - R3
     - Staircase levels at code centres sit on lower code edges under the half-LSB offset;
       code-based INL reads 0 or near 1 LSB without nonlinearity.
     - minor
     - Documents say so; DNL and INL also from transitions.
     - edges bench, model bench
