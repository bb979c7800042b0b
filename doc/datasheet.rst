Duftank datasheet
=================

Duftank is a 2.4 GHz LC VCO hard macro in SKY130 (1.8 V devices) for the
radio of a duty-cycled sensor chip. Its core is a complementary
cross-coupled pair with one PMOS tail, tuned by inversion-mode PMOS
varactors and a 2-bit switched MIM bank. It wakes from power-down to a
settled carrier in about 50 ns at bank code 2 and Vtune 0.9 V, far inside
the 500 ns that the radio allows, because a one-shot timed from a copy of
the bias current holds the tail gate on its diode while an early tap kicks
the tank. A test mode divides the carrier by 16, counts it over 16
reference cycles and sends the count and an oscillation flag on a slow pin,
so a production tester can read the frequency with no RF equipment.

Block diagram
-------------

::

   ibias -+ en --------> control: one-shot, kick, bank drive ----> kick --> tank_p
          |                 | fast, boost     | bank, bank_off
          v                 v                 v
   +--------------+ pgate +---------------------------------+  tank_p  +---------+
   | bias: diode, |------>| core (drawn): PMOS tail, Cf,    |--+------>| buffer  |--> lo_p
   | Rf, fast sw.,| vwell | NMOS and PMOS lvt pairs,        |  | +---->|         |--> lo_n
   | quiet vwell, |------>| varactors, Cc, Rb, bank         |--+-+     +----+----+
   | vgate        | vgate
   +--------------+       +---------------------------------+  tank_n       | lo_p
   vtune ----------------> core                                       +------v-----+ clk_div
   coil 3 nH, Q 10, outside the macro, between tank_p and tank_n      | TSPC / 16  |--------+
                                                                      +------------+        v
                     +----------+                                                    +-----------+
   vthr ------------>| detector |------------------- flag -------------------------->|  counter  |--> sout
   ref, run -------->| peak, SA |                   ref_gated (ref and run) -------->| (routed)  |
                     +----------+                                                    +-----------+

The coil is not part of the macro. It connects between ``tank_p`` and
``tank_n`` and must give 3 nH differential with a Q of about 10 at 2.4 GHz,
as the lumped model that every result below was simulated with.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Kind
     - Use
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V from the radio's LDO
   * - ``en``
     - digital in
     - 1 runs the macro, 0 is power-down
   * - ``test``
     - digital in
     - 1 with ``en`` runs the divider and the counter, which then sends one frame on ``sout``
   * - ``band1``, ``band0``
     - static digital
     - bank code 0 to 3; a higher code adds capacitance and lowers the carrier
   * - ``vtune``
     - analog in
     - 0.2 to 1.6 V; a higher voltage lowers the carrier
   * - ``ibias``
     - analog
     - 100 uA drawn from the pin by the system while ``en`` is high, zero in power-down
   * - ``vthr``
     - analog in
     - detector threshold, referred to the tank common mode (0.15 V in every result below)
   * - ``ref``
     - clock in
     - 32 MHz reference
   * - ``lo_p``, ``lo_n``
     - out
     - rail-to-rail carrier for a mixer, 50 fF of gate on each
   * - ``sout``
     - digital out
     - test frame: start bit, count[7:0] MSB first, flag
   * - ``tank_p``, ``tank_n``
     - analog
     - coil terminals

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Bias current at ``ibias``
     - 100 uA, drawn from the pin from the ``en`` edge on or later, within 1 % of its final
       value 90 ns after it starts (an exponential settling with a time constant of 20 ns
       or less)
   * - Supply noise
     - 20 nV/rtHz at 1 MHz from the LDO, the figure that the supply's FM term assumes
   * - Reference
     - 32 MHz, edges of 0.5 ns
   * - Tuning voltage
     - 0.2 to 1.6 V, source resistance 1 kohm or less
   * - Loads
     - 50 fF on ``lo_p`` and on ``lo_n``, one logic input on ``sout``

The results were simulated at three corners: tt (1.8 V, 27 C), ss_cold
(slow devices, 1.71 V, -40 C, passives high) and ff_hot (fast devices,
1.89 V, 85 C, passives low). The power-down current is simulated at ff_hot
only and the enabled power at tt only.

Enable and power-down
---------------------

In power-down (``en`` low) no path is left from ``vdd``: the tail gate is
pulled to ``vdd``, the bank and the varactor bias dividers are open (vwell's
filter returns to ``vdd`` through the divider's top leg, some 0.15 uA for
tens of microseconds), the
buffer's outputs are held low, the divider's supply is cut and ``clk_div``
is clamped low, and the counter is held in reset with its reference gated
off. The system must also stop the 100 uA at ``ibias``.

When ``en`` rises and the pin current starts, the one-shot holds the tail
gate on its diode reference for 102 to 121 ns (wake bench, extracted core),
and its early tap kicks the tank 34 to 40 ns after the edge (control bench,
the control block's schematic), both from run D over the three corners.
During the one-shot, switched strings charge the varactor bias filters to
the values that a 0.14 uA string then holds. The carrier is within 0.1 %
of its settled frequency, and its amplitude within 10 % of its settled
value, 41 to 54 ns after the ``en`` edge (wake bench at bank code 2 and
Vtune 0.9 V, see Results). The settling depends on the operating point,
and the wake bench runs only this one.

Keep ``en`` low while ``vdd`` ramps, and raise it only once ``vdd`` has
settled within 1.71 to 1.89 V. The one-shot charges vwell, vgate and the
tail gate for the supply that it sees, and they follow a later change of
``vdd`` only over tens of microseconds. Every bench here starts with
``vdd`` at its final value.

The one-shot is timed from a copy of the pin current, so a pin current that
starts after ``en`` only delays the wake-up: with a step 200 ns after the
edge the carrier settles 40 ns (tt) and 43 ns (ss_cold) after the current
starts. A current that is still settling when the one-shot ends leaves the
tail short, and the tail gate then follows the pin only through its filter,
some 30 us. With an exponential settling of 20 ns the wake-up is 58 ns at
tt and 77 ns at ss_cold, and the carrier ends within 0.011 % of a step's;
with 40 ns it is still 0.095 % off 400 ns after ``en`` at tt, and with
100 ns 0.47 % (``make pinwake``, copies of the wake bench at code 2 and
Vtune 0.9 V, on 2026-12-26 at commit "Merge branch 'e567-wake'",
extracted core, outside the CI run).

Any ``en`` low pulse clears the one-shot, so the next rising edge repeats the
whole wake-up. The shortest low time that has been simulated is 5 ns: after
an ``en`` low pulse of 5 ns the one-shot runs its full length, 98.5 to
116.0 ns (control bench, the control block's schematic), and after low
pulses of 60, 5 and 20 ns the carrier settles within 52 ns of the last
rising edge at every corner (rewake bench at code 2 and Vtune 0.9 V,
extracted core), both from run D.
Keep ``en`` low for at least 5 ns. The pin current must settle again after
each rising edge; short low pulses combined with a slowly settling pin
current were not simulated.

Test mode
---------

With ``en`` and ``test`` high, the counter leaves reset in the reference
domain. It waits 16 reference cycles for wake-up, then opens a counting
window of exactly 16 reference cycles (500 ns), during which it counts
rising edges of ``clk_div`` (the carrier divided by 16). Three reference
cycles after the window closes it sends a 10-bit frame on ``sout``, one bit
per reference cycle, changing on the rising edge of ``ref``:

.. list-table::
   :header-rows: 1

   * - Bit
     - Content
   * - 0
     - start bit, always 1
   * - 1 to 8
     - count[7:0], MSB first
   * - 9
     - flag: 1 if the detector saw oscillation
   * - after
     - ``sout`` idles low

The start bit arrives about 37 reference cycles (1.16 us) after ``en`` and
``test`` are both high. Sample ``sout`` on the falling edge of ``ref``.
The carrier is then

   f = count x 16 / 500 ns = count x 32 MHz

within one count (32 MHz). For example, a carrier of 2442 MHz gives a
count of 76. With no oscillation the frame still arrives, with count 0 and
flag 0. A frame is sent once per rise of ``test`` (or of ``en`` with
``test`` high).

The detector compares the tank's peak, rectified against its common mode,
with ``vthr``, on every rising edge of ``ref`` while ``en`` and ``test`` are
both high, so nothing is clocked by ``ref`` in normal operation. A flag once
set holds until ``en`` falls. Its offset is not trimmed, and is quoted as
simulated (run D, see Results):

.. list-table::
   :header-rows: 1

   * - ``vthr``
     - Trip, differential peak
     - Offset
   * - 30 mV (detector testbench)
     - 194.9 mV at tt, 195.0 mV at ss_cold, 210.5 mV at ff_hot
     - sigma 29.1 mV over 20 mismatch samples at tt (mean 199.6 mV, 148 to 242 mV),
       28.2 mV computed
   * - 0.15 V (every macro result)
     - 0.60 V at every corner, found in 22 mV steps by the model's fit
     - not simulated

At ``vthr`` of 30 mV the flag is 0 with no carrier and 1 for a differential
peak of 0.5 V, in every mismatch sample and at every corner. At 0.15 V the
trip lies well below the smallest settled tank amplitude, 1.08 V at ff_hot,
so the frame's flag is 1 whenever the carrier runs.

Results
-------

Every figure below is simulated. The view column says what ran: the
extracted core is Magic's capacitance extraction of the drawn core, with its
parallel fingers merged back into the schematic's devices and the other
blocks as schematics and the coil as its lumped model. The model is the
real-number model in Icarus, and the routed counter is the counter's netlist
after the OpenROAD flow, timed and powered by OpenSTA. The figures come from
one run:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What ran
   * - D
     - ``make test`` in the clean-clone ``.ci/run`` at commit "Long wake runs
       also hold vgate and vwell against their DC targets and fit their
       drift" (2026-12-26, 8 cores): ``signoff run`` of
       ``signoff/duftank.toml`` and ``signoff/duftank_core.toml``, every
       bench at tt, ss_cold and ff_hot

The worst corner is given first, the other corners in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 16 16 6 6

   * - Figure
     - Limit
     - Value
     - Corner
     - View
     - Run
     - Status
   * - tuning: best code's margin beyond 2400 and 2483.5 MHz, Vtune 0.2 to 1.6 V
     - at least 0 MHz
     - 15.1 MHz
     - ss_cold (22.4 tt, 48.3 ff_hot)
     - extracted core
     - D
     - met
   * - wake-up from en to 0.1 % frequency and 10 % amplitude, code 2,
       Vtune 0.9 V
     - at most 500 ns
     - 54.0 ns
     - ff_hot (41.5 tt, 42.4 ss_cold)
     - extracted core
     - D
     - met
   * - wake-up, 20 mismatch samples, code 2, Vtune 0.9 V
     - at most 500 ns
     - 55.3 ns
     - tt, worst sample
     - extracted core
     - D
     - met
   * - phase noise at 1 MHz, estimate
     - at most -110 dBc/Hz
     - -116.5 dBc/Hz
     - ss_cold (-116.7 tt, -117.5 ff_hot)
     - extracted core
     - D
     - met
   * - test count against carrier x 500 ns / 16
     - at most 1 count
     - 0.85
     - tt (0.84 ss_cold, 0.19 ff_hot)
     - extracted core
     - D
     - met
   * - carrier at typical, code 0, Vtune 1.3 V
     - 2400 to 2483.5 MHz
     - 2468.9 MHz
     - tt
     - extracted core
     - D
     - met
   * - oscillation flag in the frame
     - 1
     - 1
     - every corner
     - extracted core
     - D
     - met
   * - power-down current, with the counter's leakage
     - at most 2 uA
     - 1.70 uA
     - ff_hot
     - extracted core, routed counter
     - D
     - met
   * - enabled power, test mode on, with the counter
     - at most 14 mW
     - 7.83 mW
     - tt
     - extracted core, routed counter
     - D
     - met
   * - model frequency error, Vtune points outside the fit
     - at most 0.5 %
     - 0.136 %
     - ss_cold (0.106 tt, 0.105 ff_hot)
     - model against extracted core
     - D
     - met
   * - logic bench failures, reset unknowns
     - 0, 0
     - 0, 0
     - no corner
     - model and counter RTL
     - D
     - met
   * - counter setup and hold slack, 5 % derate
     - at least 0 ns
     - 0.30 ns, 0.11 ns
     - slow and fast Liberty
     - routed counter
     - D
     - met
   * - router violations
     - 0
     - 0
     - no corner
     - routed counter
     - D
     - met
   * - largest voltage across a varactor or bank switch
     - at most 1.95 V
     - 1.926 V
     - ff_hot (1.890 tt, 1.838 ss_cold)
     - extracted core
     - D
     - met
   * - settling after en low pulses of 60, 5 and 20 ns, code 2, Vtune 0.9 V
     - at most 500 ns
     - 51.4 ns
     - ff_hot (43.1 tt, 41.5 ss_cold)
     - extracted core
     - D
     - met
   * - reference spur at 32 MHz offset, test low (hd2 bench)
     - at most -70 dBc
     - -113.0 dBc
     - ss_cold (-127.4 tt, -115.2 ff_hot)
     - extracted core
     - D
     - met
   * - reference spur at 64 MHz offset, test low (hd2 bench)
     - at most -70 dBc
     - -93.3 dBc
     - ff_hot (-95.0 tt, -95.5 ss_cold)
     - extracted core
     - D
     - met
   * - supply FM term, 20 nV/rtHz at 1 MHz (pnoise bench)
     - at most -125 dBc/Hz
     - -112.0 dBc/Hz
     - ss_cold (-124.1 tt, -135.0 ff_hot)
     - extracted core
     - D
     - missed
   * - HD2 at the buffer output (stretch)
     - at most -35 dBc
     - -55.2 dBc
     - ss_cold (-57.3 tt, -58.7 ff_hot)
     - extracted core
     - D
     - met
   * - phase noise at typical, estimate (stretch)
     - at most -116 dBc/Hz
     - -116.7 dBc/Hz
     - tt
     - extracted core
     - D
     - met

The varactors' gate bias sits 1.36 V below their well at 1.89 V, so the
largest voltage across a varactor, the well against a gate at the peak of
the coupled swing, stays below the 1.95 V that the project holds its
devices to at every corner.

The phase noise is an estimate, because ngspice's devices make no noise in a
transient: Leeson's term from the loaded Q and the noise factor of ``.noise``
on the linearised core, plus the FM terms of the varactor gates, vgate, the
varactor well and the tail bias, each a node's noise at 1 MHz times its own
frequency sensitivity. It is taken at both band edges of the code that
covers the band, and the worse edge is quoted. The terms at the worse edge
(run D):

.. list-table::
   :header-rows: 1

   * - Term, dBc/Hz
     - tt
     - ss_cold
     - ff_hot
   * - Leeson
     - -124.0
     - -125.4
     - -122.4
   * - varactor gates
     - -118.7
     - -118.6
     - -120.9
   * - vgate
     - -135.9
     - -137.0
     - -136.8
   * - varactor well
     - -139.2
     - -141.5
     - -139.3
   * - tail bias
     - -124.4
     - -122.5
     - -124.6
   * - total
     - -116.7
     - -116.5
     - -117.5
   * - Kvco at that edge, MHz/V
     - 504
     - 552
     - 381
   * - loaded Q
     - 8.20
     - 8.42
     - 8.17

The supply reaches the carrier through vgate, vwell and the tail current.
The pnoise bench drives the LDO's output with a small signal and sums the
three paths, each a node's transfer from the supply times the carrier's
sensitivity to it, at 1 MHz and at 1 Hz, at the band edge where the result
is larger (run D):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pushing from the supply at 1 MHz, MHz/V
     - 43.9
     - 177.5
     - 12.6
   * - static pushing, MHz/V
     - 103.5
     - 153.7
     - 185.1
   * - FM term of 20 nV/rtHz, dBc/Hz
     - -124.1
     - -112.0
     - -135.0
   * - tail pushing, MHz/mA
     - -25.2
     - -44.4
     - -20.4
   * - tail Vds - Vdsat, V
     - 0.113
     - 0.013
     - 0.240

The tail carries most of it. At ss_cold the tail sits at the edge of
triode, so vdd moves its current, and the supply's FM term misses the
-125 dBc/Hz that the project asks for (an open item). The static pushing is
the small-signal slope over the supply range, since vwell and vgate are
ratios of vdd at DC.

The model's own figures, printed by its fit bench beside the transistors'
figures of the same runs (run D, code 2, Vtune 0.9 V):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - amplitude, differential peak, model / transistors
     - 1.155 / 1.136 V
     - 1.157 / 1.140 V
     - 1.105 / 1.084 V
   * - wake-up at Vtune 0.9 V, model / transistors, worst of codes 0 to 3
     - 46.2 / 46.2 ns
     - 46.0 / 46.0 ns
     - 55.1 / 55.1 ns
   * - test count, model / carrier x 500 ns / 16
     - 76 / 76.14
     - 74 / 73.99
     - 79 / 78.54

The model's wake-up time is the transistors' figure by construction, because
the fit sets it. The model bench's runs hold Vtune at 0.9 V during wake-up
and step it in 10 ns plateaus afterwards, so its wake-up differs from the
wake bench's.

The Vtune range of one code is 182.6, 171.7, 161.8 and 153.0 MHz for codes
0 to 3 at tt, 156.4 to 130.2 MHz at ss_cold and 204.9 to 173.1 MHz at ff_hot
(run D). Neighbouring codes overlap by at least 81 MHz, so the band is
covered at every corner with the margin above. The tune bench steps Vtune
faster than the varactor bias filters settle, which makes it read the
bottom of each range a few megahertz high; the margin is conservative there.
``make crossings`` runs the tune bench at ss and ff with both supply ends
and both temperature ends, the passives low at -40 C and high at 85 C,
outside the CI run. The band is not covered at its four hot crossings,
where the top of code 0 falls 7 to 27 MHz short of 2483.5 MHz (``make
crossings`` at commit "Hold string at twice the length, charge paths
retrimmed to it; supply pushing through the core's current; tests of the
pushing sum", extracted core). It is also
not covered at ff, -40 C with the passives high, at 1.71 V and at 1.89 V,
a crossing that ``make crossings`` does not run, so no figure is given
for it. In both cases the fixed capacitance with the capacitors high is
too large for the band's top edge. Both are open items.

Curves
------

.. figure:: datasheet_tuning.png

   Carrier against ``vtune`` for bank codes 0 (top) to 3 at tt, ss_cold and
   ff_hot, with the band edges dashed. Run D, extracted core.

.. figure:: datasheet_wakeup.png

   Differential tank voltage and frequency error after ``en`` at code 2 and
   Vtune 0.9 V, at the corner with the longest wake-up, with the 0.1 % band
   dotted and the wake-up time dashed. Run D, extracted core.

.. figure:: datasheet_phase_noise.png

   Terms of the phase-noise estimate at 1 MHz offset, at the worse band edge
   of the code that covers the band, at each corner. Run D, extracted core, estimate.

.. figure:: duftank_core_layout.png

   The drawn core: cross-coupled pairs in common centroid, varactors,
   coupling capacitors, bank, tail device and filter capacitor, with every
   n-tap of the varactor well strapped to vwell and every substrate tap to
   vss on metal.
