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

Tail gate pulled up by leakage at ff_hot
   At ff_hot the tail gate drifted upward for microseconds after the
   one-shot, and the tail current reached 1 % of its final value only after
   408 ns (wake bench, ``signoff sim`` at ff_hot, schematic). The power-down
   pull-up of pgate was a 4 um by 0.15 um pfet_01v8. Its off-state leakage,
   some 100 nA at ff and 85 C, flows into pgate and can only leave through
   the 1 Mohm filter resistor, which gives an offset of the order of 100 mV.
   The pull-up is now 0.42 um by 1 um, and pgate settles in 56 ns at ff_hot.

Tail gate drift at ss_cold is mostly integration error
   At ss_cold the tail gate still moves away from the diode voltage after the
   one-shot, by about 1 mV every 100 ns, so ``pgate_settle`` reads 444 ns
   against the 80 ns budget. The diode node stays constant to 0.01 mV, so
   the drift is a net current of some 40 nA out of pgate. No device on pgate
   is expected to sink that at -40 C. Rerunning the first 300 ns with a 2.5 ps maximum
   step cut the drift to 0.4 times its value at 5 ps, and the gear method
   did not remove it, so most of it is integration error in the tail
   device's charge under the 2 f0 ripple on its drain. The row stays on the
   pending list until a run at a smaller step, or a tail gate with less
   ripple on it, shows the settling within the budget.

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
