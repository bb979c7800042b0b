Design notes
============

These notes keep the failures met while the first circuit was built, each
with its cause and its fix, and the CPU time of every bench. Figures come from
the schematic with estimated wire loads, from the run named beside them.

Failures and fixes
------------------

Resistors six times too small
   The first resistor sizes assumed a res_high_po sheet of about 2 kohm per
   square. A one-resistor operating point at tt gave about 350 ohm per square
   plus a head resistance of about 346 ohm um divided by (w + 0.156 um), so
   Rb, Rf, the one-shot resistor and the bank bias resistors were all far
   below their targets. Every res_high_po was resized from that fit, and each
   size comment gives the value it aims at.

First core oscillated near 4.2 GHz
   The first core ran near 4.2 GHz instead of 2.44 GHz with the 3 nH coil,
   which means roughly a third of the 2.83 pF per tank node that the band
   centre needs. The fixed capacitors, the varactors and the bank units were
   resized against a sweep of the core alone over codes and Vtune, and then
   against the whole macro with its loads.

Varactor tuning curve reversed at low Vtune
   With source, drain and n-well all on vtune and the gate near 0 V, raising
   Vtune from 0.2 V first widened the depletion layer. A device sweep gave
   12.7 fF at 0.2 V, 11.0 fF near 0.5 V and 38 fF at 1.6 V, so the carrier
   rose before it fell. The n-well now has its own bias, ``vwell``, at
   0.75 vdd (1.35 V at typical) from a res_high_po divider that is switched
   off in power-down. The capacitance then rises monotonically from about
   7 fF to 38 fF over the Vtune range, centred near 1.0 V. The tune bench
   counts any rising step.

Tail gate drifts after the one-shot at ss_cold
   At ss_cold the frequency and amplitude settle in 196 ns, but the tail
   gate reaches 1 % of its final current only after about 480 ns. The fast
   switch's channel charge is dumped on pgate when the one-shot ends, and it
   then leaks away through Rf and Cf with a time constant of several
   microseconds. The carrier barely notices, because the pushing is small,
   but the 80 ns budget of the plan is missed. The row ``pgate_settle``
   holds it and stands on the pending list. Half-size dummy switches on
   pgate, driven in antiphase, are the planned fix.

Noise vectors missing in the pnoise bench
   The pnoise bench's ``.noise`` runs found no ``onoise_spectrum``. The
   ``save`` list of its two transients stays in force for every later
   analysis, so the noise plots held only the saved nodes. A ``delete all``
   after the transients clears the list.

CPU time
--------

The CPU time of every bench at typical is measured by ``make cpu`` (one
``signoff sim`` each, no mismatch samples).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time, s
   * - tune
     -
   * - wake
     -
