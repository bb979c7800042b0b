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
   plus a head resistance of about 346 ohm um divided by (w + 0.156 um)
   (plain ngspice, tt, one resistor at a time), so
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
   Vtune from 0.2 V first widened the depletion layer. A .ac sweep of one
   varactor over Vtune (plain ngspice at tt, schematic) gave
   12.7 fF at 0.2 V, 11.0 fF near 0.5 V and 38 fF at 1.6 V, so the carrier
   rose before it fell. The n-well now has its own bias, ``vwell``, at
   0.75 vdd (1.35 V at typical) from a res_high_po divider that is switched
   off in power-down. The capacitance then rises monotonically from about
   7 fF to 38 fF over the Vtune range, centred near 1.0 V, in the same
   sweep. The tune bench counts any rising step and found none at any corner
   in the second full ``signoff run`` (build/signoff/full2, schematic).

Tail gate pulled up by leakage at ff_hot
   At ff_hot the tail gate drifted upward for microseconds after the
   one-shot, and the tail current reached 1 % of its final value only after
   408 ns (wake bench, ``signoff sim`` at ff_hot, schematic). The power-down
   pull-up of pgate was a 4 um by 0.15 um pfet_01v8. An operating point of
   that device alone at ff and 85 C gives 27 nA of off-state leakage, which
   can only leave pgate through the 1 Mohm filter resistor, so pgate sat
   some 27 mV high. A first fix, 0.42 um by 1 um, settled pgate in 56 ns but
   was too weak at power-down: the tail still drew 92 uA between 40 and
   100 ns after en fell (pd bench at ff_hot, first full ``signoff run``).
   The pull-up is now 2 um by 0.35 um, which leaks 2 pA and still drives
   160 uA.

Tail gate drift at ss_cold is mostly integration error
   At ss_cold the tail gate still moves away from the diode voltage after the
   one-shot, by about 1 mV every 100 ns, so ``pgate_settle`` reads 448 ns
   in the first full ``signoff run`` and 428 ns in the second, against the
   80 ns budget (schematic). In a copy of the ss_cold wake deck, rerun with
   plain ngspice for 300 ns, the diode node stays constant to 0.01 mV, so
   the drift is a net current of some 40 nA out of pgate. No device on pgate
   is expected to sink that at -40 C. Rerunning the first 300 ns with a 2.5 ps maximum
   step cut the drift to 0.4 times its value at 5 ps, and the gear method
   did not remove it, so most of it is integration error in the tail
   device's charge under the 2 f0 ripple on its drain. The row stays on the
   pending list until a run at a smaller step, or a tail gate with less
   ripple on it, shows the settling within the budget.

Buffer output rested mid-rail with a quiet tank
   With the bias current off, the noosc bench read a count of 58 at ff_hot
   (``signoff sim`` at ff_hot, schematic; 60 in the first full ``signoff run``).
   The tank was quiet, but each first inverter sat at its own trip point and
   the output inverter's trip point was too close to it, so lo_p rested near
   1.2 V. A TSPC stage whose clock rests mid-rail runs as a ring oscillator,
   so clk_div toggled. A NAND stage with en now sits between the first
   inverter and the output inverter. Its weak pull-down puts its trip point
   30 mV (ss_cold) to 90 mV (ff_hot) above the first stage's bias, so a quiet
   tank leaves lo within 0.02 % of vss at every corner, and en low holds lo
   low in power-down. The duty cycle moved closer to 50 % (50.1 % at tt,
   51.3 % at ff_hot), and noosc reads 0 at every corner (second full
   ``signoff run``, schematic). The rest levels come from the buffer deck
   with no drive, rerun with plain ngspice at each corner.

Divider makes edges with its clock stopped
   With lo held low, the TSPC stages' dynamic nodes float, drift through
   mid-rail by leakage and clock the next stage. At ff_hot the noosc run
   (``signoff sim``, schematic) showed 34 clk_div transitions in bursts, and
   in a plain ngspice copy of it at ff, 1.71 V and 85 C the
   last burst reached 574 ns, inside the counting window. The count still
   read 0 in both runs, but nothing guarantees it. Keepers on the floating nodes of
   ``tspc_div2`` are not built yet, and the case is on the pending list.

Detector missed a large carrier at ss_cold
   In the whole circuit at ss_cold the tank swung 1.17 V differential peak
   and the flag never set (``signoff sim`` and the first full ``signoff
   run``, schematic). The node voltages below come from a plain ngspice copy
   of that deck and of the detector bench. The comparator's side r holds the peak follower
   output, about 0.49 V, and the zero reference. With pfet_01v8 inputs the
   tail node reached only 1.60 V at 1.71 V and -40 C, where the input's
   threshold is 1.16 V with body effect, so the device on the peak was
   nearly off (0.2 uA) and the zero device alone outweighed side l. The
   square-law sum then no longer followed peak - replica against
   thr - zero. The inputs are now pfet_01v8_lvt of the same size, and the
   detector bench also checks the flag at 1.4 V differential peak, at its
   own threshold and at the 0.15 V that the macro benches use (row
   ``detector_large``). The offset sigma, computed from the kit's Pelgrom
   coefficients, rises from about 18 mV to 28 mV. The flag now reads 1 at
   every corner (second full ``signoff run``, schematic).

Varactor terminal voltage above 1.95 V
   The tune bench reads 2.02 V at tt, 2.04 V at ss_cold and 1.99 V at ff_hot
   across the varactors (second full ``signoff run``, schematic). The pair is vtune at 1.6 V against the varactor
   gate, which sits at 0 V through Rb and swings about 0.42 V below it with
   the coupled tank. The swing at the gate is the coupling ratio
   Cc / (Cc + Cvar), about 0.73, times the tank swing. Lowering the ratio to
   reach 1.95 V costs about 45 % of the tuning range, because the range
   scales with the square of the same ratio, and lowering the tank swing
   by a quarter breaks the 2.2 mA tail and 0.8 V amplitude floors. Within
   the reviewed plan, where the gates return to vss with no generated bias,
   the row is out of reach. Raising the gate return by about 0.15 V from a
   quiet divider tap would meet it, but that changes the plan's B6 fix and
   needs its own review first. The row stays on the pending list.

Noise vectors missing in the pnoise bench
   The pnoise bench's ``.noise`` runs found no ``onoise_spectrum``. The
   ``save`` list of its two transients stays in force for every later
   analysis, so the noise plots held only the saved nodes. A ``delete all``
   after the transients clears the list.

Repeated time points in wrdata files
   The whole-circuit post script stopped on a time that did not increase.
   ngspice writes a time point twice where an XSPICE event steps a node, as
   the d_cosim counter does. The reader now keeps the later of two rows at
   one time and still fails on a time that falls.

Whole-circuit post script took minutes
   Counting carrier edges afresh for each of the 75 clk_div periods took
   about 150 s on a 34 MB file. The carrier edges are now found once, and
   the script takes about 8 s.

Tuning bench at half the timestep
   ``make timestep`` (run once, on the design before the pgate pull-up
   change) compared the tune bench at 5 ps and 2.5 ps maximum step. The
   2.5 ps run reads every frequency higher, by 0.045 % to 0.061 %, the
   largest at code 0 and Vtune 0.8 V, against the 0.01 % that the review
   asks for. This is the frequency error of trapezoidal integration of an LC
   tank at 82 points a period, and it moves the band margin by about 1 MHz
   (38.0 MHz at 5 ps, 37.1 MHz at 2.5 ps). The check fails and is listed as
   ``tune_timestep`` on the pending list. Halving the bench's step would
   about double its CPU time.

CPU time
--------

``make cpu`` times one ``signoff sim`` of every bench at typical with no
mismatch samples. It has not been run in full yet. The figures below are the
user CPU times of single ``signoff sim`` runs taken with ``/usr/bin/time``
on 2026-12-24, while other runs shared the machine, before the buffer and
detector changes. Each is the typical corner unless the table says
otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU time, s
   * - tune
     - 4 x 675 ns
     - 695
   * - wake
     - 650 ns
     - 183 a run, 3839 with the 20 mismatch samples
   * - rewake
     - 900 ns
     - 262
   * - pnoise
     - 2 x 400 ns, .ac, .noise
     - 212 (ss_cold)
   * - whole
     - 1.56 us
     - 462
   * - noosc
     - 1.56 us at 20 ps
     - 117
   * - pd
     - 1.11 us
     - 253
   * - power
     - 400 ns
     - 139
   * - hd2
     - buffer output at 2.5 ps
     - 231
   * - buffer
     - block
     - 18
   * - divider
     - block, 2.7 and 3.3 GHz
     - 33
   * - detector
     - block, 8 trials
     - 28
   * - control
     - block
     - 2

The first whole ``signoff run`` (every bench at three corners and the 20
wake samples) took 10316 s of CPU and 1617 s on 8 cores, while a helper's
runs shared the machine.
