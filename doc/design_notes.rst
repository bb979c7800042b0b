Design notes
============

These notes keep the failures met while the circuit was built, each with its
cause and its fix, and the CPU time of every bench. Each figure names the run
that made it and its view. The first entries come from the schematic with
estimated wire loads. Since the core was drawn, ``signoff sim`` runs simulate
the extracted core, with its parallel fingers merged back into the
schematic's devices, and the other blocks as schematics.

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
   device's charge under the 2 f0 ripple on its drain. A later study on the
   revised circuit settled it (see "False drift of the tail gate at 5 ps"
   below).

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
   read 0 in both runs, but nothing guarantees it. The fix is under
   "Divider with a stopped clock" below.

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
   needs its own review first. The revised plan made that change (see
   "Varactor well and gate bias" below).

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
   (38.0 MHz at 5 ps, 37.1 MHz at 2.5 ps). Halving the bench's step would
   about double its CPU time. The check now removes that bias before it
   compares two runs (see "Time step" below).

Wake-up judged against a moving final value
   The first wake bench took its final frequency from the last 100 ns of a
   650 ns run. At ss_cold the same deck run to 1.4 us was still falling, so
   the true wake-up was 654 ns, over the limit. The wake and rewake benches
   now run an operating point with en high after the transient and judge
   pgate against the diode node, and vgate, vwell and both varactor gates
   against theirs, over whole carrier periods at the end of the run. A run
   that has not reached its DC targets fails. The operating point must run
   from the supply that the macro saw at the end of the transient. The first
   version used the bench's own supply, and the LDO's 1 ohm moved the diode
   node by 1 to 2 mV between the two, which read as pgate failing to settle
   (``signoff sim`` wake at tt, ss_cold and ff_hot, extracted core).

False drift of the tail gate at 5 ps
   With Rf at 2 Mohm, pgate fell away from the diode node after the
   one-shot at about 0.4 mV every 100 ns at ss_cold, a current of some
   40 nA out of pgate that no device can sink at -40 C. Copies of the
   ss_cold wake deck (plain ngspice) gave 1.1 mV of drift from 175 to 400 ns
   at 5 ps, 0.8 mV with gear integration, 1.1 mV with trtol at 1, 0.25 mV at
   3.5 ps and none at 2.5 ps. It is integration error in the tail's gate
   charge under the 2 f0 ripple on its drain. The wake and rewake benches ran
   at a 3.5 ps maximum step, which costs 1.3 times the CPU of 5 ps, until the
   CPU budget took them back to 5 ps (see "CI over its time budget on a
   slower day"). The drift starts only when the one-shot lets pgate go, so
   within the 40 to 60 ns that the benches run after that it moves pgate by
   about 0.12 mV (wake) and 0.15 mV (rewake) at ss_cold (5 ps against
   3.5 ps, ``signoff sim``, extracted core), against the 1 mV that the
   steady-state check allows.

Tail gate left short of the diode node
   At ff_hot, pgate stayed 1.5 mV below the diode node after the one-shot
   (``signoff sim`` wake, extracted core, Cf of four units). The boost leg
   ends at the early tap, and the unit diode then settles pgate and Cf with a
   time constant of C over its own gm, some 13 ns, which had not finished
   when the switch opened. Cf is now two 30 um units and Rf 6 Mohm, which
   keeps the filter's noise and shortens that time constant. At ss_cold the
   error was then 1.0 mV, now of the other sign. pgate sits too low there
   for the switch's PMOS side to conduct, and the NMOS side alone dumped
   about 4 fC on pgate as it opened. A half-size dummy NMOS on pgate, driven
   by fast_b, takes that charge, and the error at ss_cold fell to 0.10 mV
   (``signoff sim`` wake at ss_cold, extracted core).

Tail current short at ss_cold
   The tail runs in triode, with about 0.25 V across it at ss_cold against
   an overdrive near 0.6 V, so a 1:25 mirror gave 2.175 mA at ss_cold,
   under the 2.2 mA row (``signoff sim`` wake, extracted core). The diode
   reference is now 17.3 um wide, 1/26 of the tail, and the tail carries
   2.24 mA at ss_cold.

Power-down current after the string bias
   The first string for vwell and vgate had its switch at the bottom, so in
   power-down vgate rose to vdd. That kicked both tank nodes up through Cc,
   and while the NMOS pair pulled them slowly down again, the string fed the
   varactor gates from vdd. The pd bench read 11.8 uA in the first slot at
   ff_hot, decaying to 0.36 uA after 700 ns (``signoff sim`` pd at ff_hot,
   extracted core). The switch now sits under vwell, so in power-down vwell
   rests at vdd and vgate at vss, and the bench reads 0.29 uA.

Varactor well and gate bias
   The first well bias held vwell on vdd through 100 kohm. The varactors'
   junctions coupled every Vtune step into that node, so in one sweep at tt
   vwell drifted from 1.68 V to 1.89 V, and a 0.2 vdd gate divider took over
   300 ns to come down from vdd after en (plain ngspice copy of the tune
   deck, code 1, tt, schematic). Both nodes now come from one res_high_po
   string of about 1.3 kohm. vwell sits at 0.945 vdd, 1.616 V at ss_cold, so
   no junction is forward biased, and vgate at 0.17 vdd. The string's 200 ohm
   source leaves 1.7 nV/rtHz on vgate at 1 MHz (``.noise`` at tt), and it
   costs 2.6 mW. A gate bias that tracked the varactor's threshold was
   considered and not used: it would fall at ss_cold, where the gate-to-well
   stress is already at its limit, and at ss, 1.89 V and -40 C every scheme
   that meets the limit gives the same vgate.

Terminal voltage of the varactors on the extracted core
   With the string bias and the schematic core, the varactor pairs stayed at
   or below 1.89 V, and the largest pair was an off bank switch at 2.35 V
   (tt) to 2.39 V (ff_hot) on the bit1 nodes (``signoff sim`` tune,
   schematic core, before the string's switch moved under vwell). On the
   extracted core with the final bias, the switches stay at or below 1.93 V at ff_hot,
   but vwell to the varactor gate reaches 2.04 V at tt and 2.15 V at ff_hot
   (1.91 V at ss_cold), because the gate's coupled swing grew to 0.64 to
   0.69 V with the larger tank amplitude (``signoff sim`` tune, extracted
   core). Raising vgate by the 0.2 V that ff_hot needs would move the C-V
   transition out of the range, and at ss_cold the band margin is only
   16.8 MHz. After the tune bench moved to reltol 1e-4 (see "Time step") and
   the detector, bias and one-shot changes of this step, the same pair reads
   1.97 V at tt and 2.03 V at ff_hot (1.91 V at ss_cold), a gate swing of
   0.57 to 0.58 V (clean-clone ``.ci/run`` at the commit "make timestep
   passes with the tune bench at reltol 1e-4"). No run separated the
   causes. The row stays open on the pending list.
   Meeting it at ff_hot needs the swing at 0.49 V, a coupling ratio near
   0.63 against 0.73, and the range then holds only with about 1.35 times
   the varactor in a redrawn core.

   The fourth attempt was the quiet varactor bias, which holds vwell - vgate
   at 0.72 vdd, 1.36 V at 1.89 V, instead of 0.775 vdd (see "Varactor bias
   on a supply string"). Run D reads 1.926 V at ff_hot, 1.890 V at tt and
   1.838 V at ss_cold, so the row is met at every corner, and the tuning
   margin stays at 15.1 MHz at ss_cold, where the top edge binds. The row
   is off the pending list.

Varactor bias on a supply string (review E1)
   The string above held vwell at 0.945 vdd and vgate at 0.17 vdd from
   about 200 ohm, so the LDO's noise reached the carrier through both, the
   pair vwell - vgate grew with vdd until gate to well passed 1.95 V at
   ff_hot, and the string drew 1.4 mA. vwell and vgate now sit on MIM
   filters (30 and 60 pF) held by a 0.14 uA res_high_po string at 0.94 and
   0.22 vdd, so vwell - vgate is 1.36 V at 1.89 V and vwell is 1.607 V at
   1.71 V. Its 2 Mohm source leaves vgate quiet at 1 MHz, and the
   string and filters pass about 0.0003 (vgate) and 0.007 (vwell) of the
   supply there; the tank's common mode adds more to vgate through the
   coupling capacitors (see "Supply FM term over its row"). During the
   one-shot two switched strings with the same ratios charge the filters: a 2.7 mA string for vgate, from the
   one-shot's start to about 20 ns past the boost, and a 0.5 mA divider
   for vwell, for the whole one-shot. Plain ngspice operating points of the
   hold string and both charge paths, at every process corner from -40 to
   85 C, put the charge paths within 0.24 mV (vgate) and 0.5 mV (vwell)
   of the hold string, so nothing is left to settle through the hold
   string's time constant of about 120 us.

   Without the string's 1.4 mA the enabled power is 7.83 mW at tt against
   10.38 mW, and the power-down current 1.70 uA at ff_hot against 1.42 uA,
   the difference being vwell's filter returning to vdd (run D). These
   failures were met on the way (``signoff sim`` wake, extracted core,
   other blocks schematic):

   - A single 4.2 mA charge string for both nodes, on for the whole
     one-shot, left vwell 9.5 mV from its DC target at tt. vdd sat 4 mV
     lower while the string ran (the LDO's 1 ohm), and vwell follows 0.94
     of it. The gate string now stops first, and the well's divider, which
     draws only 0.5 mA, lets go at the one-shot's end.
   - With the string's switch driven before its taps, the string stopped
     while vgate's tap was still closed, and vgate fell by 42 mV into the
     unpowered string. Each tap now opens one gate delay before its path
     stops.
   - The taps' channel charge left vgate 2.3 mV low and vwell 5 mV high.
     Each tap has a dummy that turns on only after the tap is open. A
     half-size dummy on vgate still left 2 to 4 mV, because the tap's
     overlap also couples the gate's swing, so that dummy is near full size.
   - With the gate string on for the whole one-shot, ``pgate_settle`` read
     120 ns at tt. The tail gate and the diode node follow vdd, and the
     string's 2.7 mV drop in the LDO left vdd as the one-shot ended. The
     string now stops about 20 ns after the boost, once the oscillation has
     grown and the varactor gates have taken their charge. ``pgate_settle``
     reads 67.9, 75.9 and 75.9 ns at tt, ss_cold and ff_hot (run D), a
     smaller margin to its 80 ns than before.
   - The hold string at half its length drew 0.35 uA from vdd at ff_hot in
     power-down, while vwell rose back to vdd through its top leg, and the
     power-down current read 1.87 uA against 1.42 uA before. At twice the
     length it reads 1.70 uA (``signoff sim`` pd at ff_hot).

   vgate was not made to track the varactor's threshold through a PMOS
   replica. The charge paths must land within half a millivolt of the hold
   string, and a replica's Vsg depends on its current density, which
   differs by four decades between the 2.7 mA charge string and the hold
   string. The tune bench's crossings check what the replica was for (see
   "Crossings"). The C-V transition stays inside the Vtune range at every
   crossing of ss and ff with both supply and temperature ends, but the
   band is missed at the hot crossings with high passives, and the sweep
   reads rising steps at three cold ones; both stand on the pending list.

   The tune bench steps Vtune every 31.25 ns, far faster than the
   filters. The charge that each step pushes through the varactors stays
   on the filters, so over the sweep from 0.2 to 1.6 V vgate rises by
   8.9 mV and vwell by 19.4 mV (plain ngspice copy of the tune deck, tt,
   code 1, extracted core). Both raise the carrier. At 1.4 V, near the
   bottom band edge, the offsets are 5.6 and 15.0 mV, which the pnoise
   bench's sensitivities there (504 MHz/V for vgate, 197 MHz/V for vwell)
   turn into some 2.8 and 3.0 MHz. The bench therefore reads the bottom of
   each code's range a few megahertz high, so its band margin is
   conservative where the bottom edge binds. The same offsets make the
   flat part of the curve read as rising at the cold crossings (see
   "Crossings").

Tune bench read ripple as rising steps
   The detector's comparator, clocked by ref, pulls the carrier by 0.3 to
   0.5 MHz with a 31.25 ns period. With 0.1 V steps of 20 ns, the flat part
   of the curve at low Vtune counted 2 rising steps at tt. Each plateau is
   now exactly one ref period, in 0.2 V steps, so every measurement window
   sees the same ref phase, and the bench reads no rising step at any corner.

Detector offset
   In 20 mismatch samples at tt the first comparator flagged a quiet tank in
   every sample tried. Its offset, found by bisecting the threshold with no
   carrier, had a sigma of about 45 mV against 8.6 mV estimated from the
   input and follower devices (plain ngspice copies of the detector bench in
   signoff's compatibility mode). The PMOS latch began to conduct after only
   a few hundred millivolts of integration, so its mismatch reached the
   input about four times over. The inputs now drive the outputs directly
   and only a wide NMOS pair regenerates. All 20 samples give flag 0 with no
   carrier and 1 at 0.5 V, and the trip point is 263 mV mean with 31.3 mV
   sigma over the samples (``signoff sim`` detector with 20 samples,
   schematic). The detector then drew 134 uA at tt, over its 0.2 mW budget
   (see "Detector drew its tail current for half of each ref period" below).

Divider power-down and stopped clock
   The TSPC stages held 0.15 um PMOS off with the full supply across them,
   523 nA at ff_hot with en low. A header of L 0.35 um now feeds the stages
   only while run is high, and an NMOS clamps clk_div low, so the divider
   draws 18 pA at ff_hot. With run high and lo_p at rest, the dynamic nodes
   floated and leaked through mid-rail: 43 clk_div edges in 400 ns at
   ff_hot. Keepers first stopped the first stage at ss_cold and 3.3 GHz,
   because it has no speed margin there. The first stage is now its own cell
   whose clock rests low with lo_p, with a q keeper that acts only while its
   clock is low, and stages 2 to 4 hold q while their clock is low and a and
   b while it is high, behind a delayed clock. stopped_edges is 0 and the
   ratio 16 at 2.7 and 3.3 GHz at every corner, for 297 uA at tt against
   203 uA before (``signoff sim`` divider, schematic).

Extracted fingers doubled the CPU time
   Magic extracts every finger as a device, 215 in the core against 19 in
   the schematic, and the wake bench took 2.2 times the CPU for each step.
   ``layout/merge_fingers.tcl`` merges fingers that share model, length and
   nets back into one device with the schematic's nf, keeping every
   parasitic capacitor, and the macro benches simulate that netlist.

The boost leg runs the core without the bias current
   With ibias off, the noosc bench read flag 1 at tt and counted 1232 carrier
   crossings in the window (``make cpu``, noosc at tt, extracted core). The
   boost leg drew current through the bias diode whether or not the pin
   current was there, so it pulled pgate down to about the diode's voltage,
   the core swung 1.2 V until the early tap ended the boost, and the
   detector latched the flag. The detector was right to report it. An
   earlier reading of this case blamed Cf holding the tail on for 30 us,
   but the tank is quiet from 130 ns on. The carrier crossings counted in
   the window are crossings of microvolt residue, because the post script
   counts crossings of 0 V with no hysteresis.
   The fast-charge switch and the boost leg now wait for the pin current. A
   small mirror of the diode (one quarter of a unit) against a 4 uA sink
   sets a latch once the pin pulls its node down, and en low clears it. The
   pin node is apart from pgate until then, so it falls within 5 ns of en.
   With ibias off the latch never sets, pgate stays at vdd and
   ``noosc_flag`` reads 0 at tt, ss_cold and ff_hot (``signoff sim`` noosc,
   extracted core). A first latch with a single 20 um sink device stopped
   the operating point converging at ss_cold. Two 8 um devices in series
   replaced it.

Boost leg missed the diode's current density
   The boost leg was a 1.6 kohm resistor to vss under four more diode units.
   Its current followed pgate's own voltage, which runs from 0.34 V at
   ss_cold to 0.73 V at ff_hot, so the units ran at the wrong current
   density and the early tap left pgate 30 to 40 mV from the diode node
   (tt 43 mV low, ss_cold 31 mV high, ff_hot 42 mV low). The unit diode
   alone then took some 20 ns to close the gap, and pgate_settle read 75.9
   ns at each of the three corners, 87.9 ns at ss_cold with a longer
   resistor. The leg is now a 1:4.4 NMOS mirror of a sense device that
   copies the unit diode at the pin. The pin is parted from the filter side
   while the leg runs, so the sense sees only the pin current, and the four
   units are switched at their drains, where the switch costs no
   gate-source voltage. Two faults were met on the way. A switch in the
   sense's drain starved it at ss_cold, and the leg slewed pgate in 45 ns
   instead of 20, so the mirror's sources are switched instead. When the
   mirror's gate was left to rise to vdd after the boost, the sink's channel
   charge lifted pgate 15 mV, so a clear switch now holds that gate low and
   a head switch cuts the sense. pgate now ends the boost within 3 to 9 mV
   of the diode node. Two new inverters first added 160 nA to the power-down
   current at ff_hot through their 0.15 um pull-ups, which rest off with the
   output low, and they now use 0.35 um. The runs behind the figures are in
   the results table.

Detector missed a large carrier at sf and -40 C
   ``make crossings`` found flag 0 at 1.4 V differential peak at sf, 1.71 V
   and -40 C. A rerun (``signoff sim tb/crossings.toml detector --corner
   sf_cold_low_supply --samples 0``, detector schematic) missed in the same
   way: flag 1 at the bench's 30 mV threshold, flag 0 at the macro's 0.15 V.
   In a plain ngspice copy of that trial, peak sat at 0.60 V, replica at
   0.15 V and thr at 0.14 V, and the shared tail node rose to 1.33 V. Both
   input pairs hung from one tail, which weighs peak - replica against
   thr - zero only while every input conducts and both pairs sit at about the
   same common mode. With a large carrier the peak device was cut off, so
   side r was the zero device alone against two devices 0.15 V higher. The
   zero device also conducted first while the tail node rose from its reset
   level, and at 1.71 V and -40 C the overdrive left was too small for side l
   to catch up. The largest threshold that still gave flag 1 at 1.4 V was
   0.125 to 0.15 V at sf, 0.15 to 0.2 V at ss_cold and 0.2 to 0.25 V at tt
   (plain ngspice copies). Each pair now has its own tail of half the former
   width, so neither pair can add more than its own tail current to a side.
   Flag 1 at 1.4 V then holds up to a 0.3 V threshold at sf, ss and fs at
   -40 C and at tt. With the macro's 0.15 V threshold the flag sets at or
   below 0.7 V differential peak at tt, ss_cold, ff_hot and at sf and fs,
   1.71 V, -40 C, under the tank's 0.8 V floor (plain ngspice copies). The
   trip at the bench's threshold moved from 257 mV to 195 mV at tt, which is
   where the rectified step equals the 30 mV threshold. The old trip carried
   about 20 mV of systematic offset from the shared tail.

Detector drew its tail current for half of each ref period
   The comparator evaluated for the whole high half of ref. Once the latch
   had decided, the losing side's NMOS held its output low against that
   side's input current until reset, so the detector drew 134 uA at tt
   (0.24 mW, ``signoff sim`` detector at tt, no samples). A NAND now ends
   each evaluation when a delayed copy of the clock falls. The delay comes
   from a long NMOS (L 3 um) that discharges a 6 um MIM, and it holds the
   evaluation for 4.5 ns at ff_hot to 6.9 ns at ss_cold, against about 1 ns
   from the clock edge to the set of the flag latch (plain ngspice copies).
   With the split tails, the detector draws 57.1 uA at tt (0.10 mW).

Detector after these fixes
   The detector bench holds every row at the three corners and at every
   crossing, and in 20 mismatch samples at tt (``signoff sim`` detector on
   the detector schematic, the crossings through ``tb/crossings.toml``). The
   margins are the trip point less 3 sigma and 30 mV, and 500 mV less the
   trip point, 3 sigma and 30 mV. In single runs sigma is the computed
   offset. Over the samples it is the sample sigma of the trip point,
   29.1 mV against 28.2 mV computed. On the macro, the tune bench at tt
   still reads no rising step and a band margin of 30.2 MHz, and the whole
   bench at ss_cold reads flag 1 and a count error of 0.68 (``signoff sim``,
   extracted core, other blocks schematic), so the shorter evaluation leaves
   the tuning curve and the flag on the slow pin as they were.

   .. list-table::
      :header-rows: 1

      * - Run
        - Trip, mV
        - Sigma, mV
        - Margin low, mV
        - Margin high, mV
        - Current, uA
      * - tt
        - 194.9
        - 28.2
        - 80.3
        - 190.4
        - 57.1
      * - ss_cold
        - 195.0
        - 27.6
        - 82.2
        - 192.3
        - 51.2
      * - ff_hot
        - 210.5
        - 29.1
        - 93.2
        - 172.3
        - 63.5
      * - tt, 20 samples
        - 199.6 mean (148.2 to 241.7)
        - 29.1
        - 82.3
        - 183.1
        - 55.9 to 58.5
      * - ss, 1.71 V, -40 C, res and cap low
        - 194.9
        - 28.3
        - 79.8
        - 190.1
        - 43.4
      * - ff, 1.71 V, 85 C, res and cap high
        - 195.0
        - 28.4
        - 79.9
        - 189.9
        - 65.8
      * - sf, 1.71 V, -40 C
        - 194.9
        - 27.1
        - 83.5
        - 193.7
        - 39.2
      * - fs, 1.71 V, -40 C
        - 179.3
        - 28.0
        - 65.4
        - 206.8
        - 53.4
      * - sf, 1.89 V, 85 C
        - 210.5
        - 28.7
        - 94.3
        - 173.3
        - 61.9
      * - fs, 1.89 V, 85 C
        - 210.5
        - 29.4
        - 92.3
        - 171.2
        - 76.6

One-shot spread with the passives
   The first one-shot charged a MIM from en through a res_high_po, so its
   length followed the product of the two passives. The first crossing run
   read 76.7 ns at ss, 1.71 V, -40 C with res and cap low and 162 ns at ff,
   1.71 V, 85 C with res and cap high, and the early tap then came 72 ns
   after en (control bench, see Crossings). The timer now charges two 30 um
   MIM units from a 4.2 um copy of the bias diode, 24 uA of the pin's
   100 uA. Two comparators with lvt PMOS inputs take the end at 0.4 vdd and
   the early tap at 0.12 vdd from one res_high_po string, whose ratio does
   not move with process or temperature. The MIM (-11 % to +12 %) and the
   supply (5 % either way) are left. A comparator against a diode voltage
   would have added about 10 % either way, because the diode's Vsg runs from
   1.13 V to 1.39 V over the corners and crossings. The control bench, which
   feeds ibias from a copy of the bias diode with 100 uA that follows en,
   reads 92.7 to 116.0 ns over the three corners and the six crossings. No
   corner has the MIM high at 1.89 V; the MIM's ratio puts that case near
   127 ns at sf, 1.89 V, 85 C.

Copies drew current in power-down
   With the copies' gates on the ibias node itself, the control bench read
   63 nA in power-down at tt instead of 5.8 nA (``signoff sim`` control at
   tt, schematic). With the pin current off, the ibias node rises to vdd only
   as the diode's own subthreshold current decays, and every copy carried
   its share. The gates now sit on a line that a switch joins to ibias while
   en is high and a weak pull-up holds at vdd in power-down. The bench then
   reads 13.8 nA at tt and 24.5 nA at ff_hot (5.8 nA and 13.2 nA before),
   most of it the decay of the comparators' floating tail nodes after en
   falls. The pd bench at ff_hot reads 0.296 uA against 0.290 uA before
   (``signoff sim`` pd at ff_hot, extracted core, both versions).

pgate settling behind the early tap at ss_cold
   With the early tap at 0.42 of the one-shot, as in the RC timer, the wake
   bench read ``pgate_settle`` 87.9 ns at ss_cold (``signoff sim`` wake at
   ss_cold, extracted core). Inside the macro the copy conducts only once
   the ibias node has come down from vdd with pgate and Cf on it, which at
   ss_cold is some 19 ns after en, so the kick came 71 ns after en, and pgate
   settles some 17 ns after the boost ends. The early tap is now at 0.3 of
   the one-shot. The kick comes 58 ns after en at ss_cold, and
   ``pgate_settle`` reads 75.9 ns there and 67.9 ns at tt and ff_hot. The
   earlier kick also shortened wake-up at tt from 70.3 ns to 62.9 ns.

One-shot of the macro follows the ibias node
   The control bench's ibias node settles within a nanosecond of en. In the
   macro the node starts at vdd with pgate and Cf on it, and during the
   boost it sits at the voltage of five diode units that carry the pin and
   boost currents. The wake bench therefore reads a one-shot outside the
   90 to 130 ns budget at ss_cold and ff_hot (``signoff sim`` wake, extracted
   core):

   .. list-table::
      :header-rows: 1

      * - Corner
        - One-shot, control bench, ns
        - One-shot, wake bench, ns
        - Kick after en, wake bench, ns
      * - tt
        - 107.6
        - 109.5
        - 41.9
      * - ss_cold
        - 116.0
        - 134.7
        - 58.2
      * - ff_hot
        - 98.5
        - 89.7
        - 30.4

   At ss_cold the node reaches the diode's voltage about 19 ns late. At
   ff_hot the boost holds it at 0.628 V against the unit diode's 0.725 V, so
   the copy runs fast until the early tap. A boost leg that carries a current
   proportional to the pin current removes the second effect. The first
   stays with the bias block's start.

   Both went with the bias block's new start. The pin is now parted from
   pgate until the pin current is seen and while the boost runs, so the pin
   node falls to the diode's voltage within 5 ns of en and stays there, and
   the boost leg is a mirror of the pin current (see "Boost leg missed the
   diode's current density"). The wake bench then reads a one-shot of
   111.9 ns at tt, 121.2 ns at ss_cold and 102.4 ns at ff_hot, and
   ``pgate_settle`` 59.9, 55.9 and 67.9 ns (``signoff sim`` wake, extracted
   core, after both changes were merged). With the pin current off the
   latch never sets, so neither the boost leg nor the timer's copy runs, and
   the noosc bench reads count 0 and flag 0. ``oneshot_length`` still reads
   the control bench, whose ibias node settles within a nanosecond, and the
   wake bench prints the macro's one-shot as ``oneshot_ns``.

Long wake-up run at ss_cold
   The wake deck at ss_cold was run once to 3 us with plain ngspice, on a
   copy of the deck that ``signoff sim`` prepared (en and the pin current
   held high for the whole run, extracted core, other blocks schematic,
   commit "Merge branch 'oneshot'"). Against the carrier at 3 us, wake-up
   is 46.0 ns, beside 43.1 ns in the 250 ns run of the same corner. The
   carrier moves 0.9 MHz (0.038 %) from 150 ns to 3 us, inside the 0.1 %
   band. The post script's steady-state check fails on this run, because
   pgate drifts away from the diode node at a steady 0.78 mV/us, -1.95 mV
   at 3 us, which would be a false 4.7 nA out of pgate. The drift is an
   integration error and not a current of the circuit. Over 1.2 us the same
   deck drifts 7.1 mV/us at a 7 ps maximum step, nine times as much for
   twice the step, and at 1.75 ps it drifts the other way, +0.36 mV/us. An
   operating point of the same deck, enabled, puts pgate 11 uV above the
   diode node, so the circuit's own DC paths carry about 2 pA through Rf.
   At -40 C no junction or gate leaks nanoamperes, and a charge-conserving
   capacitance passes no DC current under a periodic voltage, so the drift
   is taken to be the integration error of the tail's charge under the
   2 f0 ripple. No run has shown it vanish at a small step. Over the 170 ns of the wake bench the drift
   at 3.5 ps adds about 0.13 mV, against the 1 mV that its steady-state
   check allows.

Benches started at the enabled operating point
   To cut CPU time, the tune, pnoise, hd2 and power decks were tried with en
   and the pin current high from the start, so that each run begins at the
   enabled operating point with every slow node at its DC target, and a
   75 fC differential kick into the tank starts the oscillation (``signoff
   sim`` at tt, extracted core, other blocks schematic, not committed). The
   carrier reached full amplitude within a few nanoseconds, but in the
   pnoise bench's centre run the tail current settled 1.1 % above that of
   the run with a wake-up (2.387 mA against 2.361 mA), the carrier 0.7 MHz
   lower, so the bench chose another code; and the tune bench's terminal
   voltage at tt read 2.009 V against 1.97 V. A 400 ns copy of the wake deck
   started the same way (plain ngspice, tt) shows the cause: as the
   oscillation builds up, the tail's drain falls by about 0.1 V and pulls
   pgate through the tail's gate-drain capacitance to 1.7 mV below the
   diode node, and pgate comes back only through Rf and Cf, about 0.02 mV
   in 350 ns. In the macro the one-shot holds pgate to the diode node while
   the oscillation builds up, which is why it is there. A start from the
   operating point is therefore further from steady state than the end of
   a wake-up, and these decks keep the real wake-up. The cuts that were made
   are listed under "CPU time".

Wake bench at a 4 ps step
   To save CPU time the wake and rewake benches were moved from a 3.5 ps to a
   4 ps maximum step. Every row held at tt, ss_cold and ff_hot (``signoff
   sim``, extracted core, other blocks schematic), but ``make timestep``
   (2026-12-25 from 16:14) failed: its half-step wake run at 2 ps aborted
   with "Timestep too small" at 18.6 ns, at node xdut.xcontrol.fast_b, the
   instant at which ref's first falling edge starts (a breakpoint). The
   first 40 ns of the same deck ran at 1.75, 1.9, 2.1, 2.5, 3 and 4.5 ps,
   and full copies at 2.1 ps and 1.75 ps read the wake-up within -0.009 %
   and -0.010 % and the corrected carrier within +0.0005 % and +0.0003 % of
   the 4 ps run, inside the 1 % and 0.01 % limits. Side by side, copies of
   the deck at 3.5, 4 and 4.2 ps took 102, 95 and 90 CPU s, so 4 ps saves
   only 8 % of a wake run, which is not worth a time-step check that does
   not run. The benches went back to 3.5 ps. On the way, plain ngspice
   copies made without signoff's ``.spiceinit`` ran without the hsa
   compatibility mode and read the carrier 0.1 % high, which looked like a
   step error. ``make timestep`` copies that file, and a copy made by hand
   must too.

Phase noise short of the stretch at typical
   The estimate at tt reads -115.6 dBc/Hz against the stretch row's -116
   (clean-clone CI at commit "CPU table from make cpu on the shorter runs,
   time-step record, ci_time off the pending list", extracted core). Its
   terms, from a ``signoff sim pnoise`` run at tt of the same deck
   (extracted core, other blocks schematic): the varactor gates' FM term
   -117.9 dBc/Hz at the worse band edge (the bench reports Kvco 497 MHz/V), Leeson's
   term -124.1, vgate -124.3, the tail -124.4 and the well -137.6. The
   varactor gates' term sets the total, so the way to the stretch is less
   noise at the gates (the noise of Rb and of vgate's source, through the
   full Kvco) or a lower Kvco at the band edges (a finer bank). Neither has
   been tried; the item stands on the pending list.

   The quiet varactor bias (see "Varactor bias on a supply string") was the
   first attempt, and it met the stretch: run D of the datasheet reads
   -116.7 dBc/Hz at tt, with vgate's term at -135.9 dBc/Hz against -124.3
   and the other terms within 0.8 dB of their values before (Leeson
   -124.0, varactor gates -118.7, tail -124.4, well -139.2). The item is off
   the pending list.

Model fit stopped with "Timestep too small"
   At a 10 ps maximum step and a 10 ps print step, the ``model`` bench's
   ngspice runs stopped with "Timestep too small" at a ref edge (96.75 ns).
   With a 1 ps print step they passed there, but a run with the planted bank
   fault stopped the same way at a corner of the PWL Vtune source (90 ns) for
   two codes. The runs now use a 9.7 ps maximum step, a 1 ps print step and a
   B source for Vtune, which sets no breakpoints. The trapezoidal frequency
   error is removed from every plateau with the run's own step, and the
   corrected carrier agrees with a 5 ps run within 10 ppm.

Model missed a second enable
   The model's wake-up waited START_NS inside the block that watched for the
   rising edge of en, so an en low pulse shorter than START_NS left the model
   without a carrier. Each rising edge now starts its own sequence, and a
   falling edge cancels it.

Model ran the divided clock with test low
   The first model toggled clk_div whenever it was enabled. It now runs only
   while en and test are high, as the divider does with its header and clamp.

Counter stayed unknown in the model bench
   With run low from time 0, the counter's asynchronous reset saw no falling
   edge, so its registers stayed unknown. The model bench raises run for 1 ns
   with the pin current off before its first point.

Window synchroniser slip not visible on sout
   Enabling the count from the first window synchroniser stage instead of
   the second only moves the counted edges by one at each end of the window.
   The logic bench passed all 30 cases with that slip, so it cannot serve as
   the planted logic fault. The planted fault leaves the frame shifter out of
   reset instead, which the reset test and three of the bench's cases catch.

Routed counter at transistor level too slow for the power benches
   The routed counter as the kit's standard cells (97 cells) raised the pd
   bench from 110 s to 1106 s of CPU at ff_hot, and the power bench was
   stopped after 830 s against 132 s. The pd and power benches now take the
   counter's currents from OpenSTA's power analysis of the routed netlist, as
   a DC supply current. The transistor netlist is still written by ``make
   flow`` for checks by hand.

OpenSTA reported zero power after its first report
   With ``set_power_activity -global`` set, every ``report_power`` after the
   first in one OpenROAD session reported zero. The flow runs one session a
   Liberty corner, and its reader fails on a report with no power.

Counter leakage from Liberty against the cell netlists
   The counter's leakage is 1.00 uA from the ff_100C_1v95 Liberty, the one
   nearest to 1.89 V and 85 C, but only 0.018 uA more than without the
   counter when its cell netlists run in the pd bench at ff_hot (the
   Liberty's dfrtp_1 leaks 35 nW, and the cell netlists carry no junction
   areas). The pd bench keeps the Liberty figure at every corner as a bound,
   which leaves 0.58 uA to the 2 uA limit at ff_hot.

Hold repair on the divided clock's reset
   Hold repair placed a delay cell (dlygate4sd3_1) on the clk_div domain's
   reset, which fans out to 10 flip-flops. The routed counter keeps 0.11 ns
   of hold slack against the flow's 0.1 ns margin, and 0.30 ns of setup slack
   at the slow Liberty (100 C, 1.6 V) with the 5 % derate (``signoff sim``
   flow bench on ``make flow``).

Tuning range per code and peak Kvco over their budgets
   Fitting the model showed that the Vtune range of one code falls short of
   the 200 MHz budget: 200.4, 186.9, 174.8 and 164.0 MHz for codes 0 to 3 at
   tt, 178.5 to 143.8 MHz at ss_cold and 219.3 to 182.3 MHz at ff_hot
   (``make model-curves`` on the fitted parameters). The peak Kvco of
   497 MHz/V at the covering code's band edge (pnoise bench, tt) is also over
   its 350 MHz/V budget. The tuning row is met at every corner, because
   neighbouring codes still overlap, but both budgets stand on the pending
   list until the varactor and the bank are redesigned.

CPU budget exceeded once the model and the flow were added
   ``make cpu`` on the benches with the model and the flow (2026-12-25 from
   21:59, ``make -j6 cpu``) and the timed ``signoff run --release`` of both
   configurations at commit "Pending list after the model, logic and flow,
   with the tuning budgets and the detector clock found on the way" agree:
   about 211 core-minutes for the two sign-off runs, 215 with the tests and
   the build, against 200. The model bench costs 4.5 core-minutes a corner
   and the planted bank fault re-runs it at the three corners. Two changes
   bring ``make test`` back under the budget. The bank fault runs only with
   ``signoff run --release`` (``make release``). The tune bench runs at a
   9.7 ps maximum step instead of 5 ps, with its Vtune from a B source, which
   sets no breakpoints, and its post script removes the trapezoidal bias,
   about 0.2 % at that step, from every plateau with the effective step of
   the plateau's own window. Against the 5 ps bench in the same run, the band
   margin moved from 30.2 to 29.1 MHz at tt, 16.9 to 18.2 MHz at ss_cold and
   49.1 to 50.4 MHz at ff_hot, which is the 0.05 % bias that the 5 ps bench
   left in, the terminal voltage by at most 1 mV, and no step rises at any
   corner (``signoff sim`` tune at each corner, extracted core). The tune
   bench's CPU time fell from 727 s to 472 s at tt.

Counter image not found under a folder with a capital letter
   ``.ci/run`` on a clone under ``mktemp -d`` (a name with capital letters)
   failed its d_cosim test with no start bit on sout. ngspice lowers the case
   of the d_cosim model line, so the absolute path to the counter's .vvp
   pointed at a folder that does not exist, and d_cosim ran with no counter
   (only a warning of mismatched port counts in the log). Every earlier
   clean clone lay under an all-lower-case path. The model line now names the
   image relative to the run folder, and the whole and noosc decks copy it
   there in their control section before the transient, which is when
   d_cosim opens it. The d_cosim test copies it the same way. ``signoff sim``
   noosc at tt under such a folder then met both of its rows.

CI over its time budget on a slower day
   The clean-clone ``.ci/run`` at commit "Design note: the counter image
   under a folder with a capital letter" (empty HOME, 8 cores) took 35.4
   minutes and about 254 CPU minutes, against 30 and 200, on the same
   benches that had passed in 26.3 minutes and about 190 CPU minutes the run
   before. Its run folders show why: the runs took up to twice their ``make
   cpu`` times (tune 874 s a run against 437, whole 877 s against 575, the
   wake runs 184 s on average against 120) while eleven to sixteen
   simulations shared the eight cores, and ``make -j6 cpu`` on the next day
   timed the same decks 12 to 29 % slower than the day before (tune 562 s,
   wake 144 s, rewake 348 s). The speed of this machine varies by a third
   from day to day, and the budget had a margin of 7 %. The whole bench, the
   longest run, starts only after the tune, wake and pnoise runs, in the
   order of the specification's rows, so it ends the run. The cuts, each
   checked against the runs of that CI at the three corners (``signoff
   sim``, extracted core, other blocks schematic):

   - the drawn core's own tuning bench at a 9.7 ps maximum step instead of
     5 ps, with Vtune from a B source and each window's carrier corrected by
     (w h)^2 / 12 at the window's effective step, as the tune bench's post
     script does: the margin reads 50.8, 42.9 and 40.3 MHz at tt, ss_cold
     and ff_hot against 49.4, 41.6 and 41.4 MHz, every frequency 0.04 to
     0.06 % higher, which is the bias that the 5 ps bench left in; 173 s of
     CPU against 278 s. The correction was first written in the deck, a
     second copy of the tune bench's tested procedures without tests of its
     own; the core bench now writes its four runs and ``tb/post_core.tcl``
     measures them with those procedures, and reads 50.77 MHz at tt
     (``signoff sim`` core, 2026-12-26) against 50.8 MHz from the deck;
   - the pnoise bench's two transients at 9.7 ps, the carrier corrected in
     the deck, where it places the band edges, and in the post script, where
     it gives the pushing: the estimate reads -115.63, -114.90 and
     -116.72 dBc/Hz against -115.58, -114.97 and -116.67 at 5 ps; 187 s
     against 288 s;
   - the wake and rewake benches at 5 ps instead of 3.5 ps (see "False drift
     of the tail gate at 5 ps"): every wake figure moved by at most 0.04 ns,
     and pgate's error at the end of the run by -0.12 mV at ss_cold and at
     most 0.005 mV at tt and ff_hot; the rewake's settling by at most
     0.43 ns (ss_cold) and its pgate error by -0.15 mV at ss_cold; 78 to
     82 s a wake run, three side by side, where the 160 ns runs at 3.5 ps
     had taken 107 to 116 s;
   - ``make test`` runs the unit tests and the d_cosim test beside the
     sign-off, and ``.ci/run`` builds the extraction and the flow side by
     side.

   The first ``make -j6 cpu`` after these changes stopped in the flow: the
   ORFS make inherited the jobserver of the calling make and stopped with
   "No rule to make target ... 2_1_floorplan.sdc". ``flow/run_flow.sh`` now
   runs it with ``-j1`` and without the caller's make flags.

   The budget was missed again by the clean-clone ``.ci/run`` at commit
   "Datasheet: en low while vdd ramps, the band missed at ff, -40 C with high
   passives, and the wake-up figures' operating point" (empty HOME, 8 cores,
   alone on the machine): 32.1 minutes and 245 CPU minutes, against 18.9
   minutes and 144.9 CPU minutes for the clean-clone run at commit "One check
   for the columns of a wake run's data, used by the long-run post script
   and the wake variants", earlier the same day. The commits between the two
   change only documents, and the wake-up, tuning and supply FM figures
   read the same in both. A second clean-clone ``.ci/run``, at commit
   "Pending list: the varactor bias row's C-V claim names the crossings that
   make crossings runs, which leave out ff, -40 C with high passives" (empty
   HOME, 8 cores, alone), passed in 37.3 minutes with 285 CPU minutes and
   the same figures. ``make -j6 cpu`` after it timed every deck 1.5 to 2.1
   times slower than the table of "CPU time", which puts ``make test`` at
   about 223 core-minutes against 200. The budget is missed on this
   machine as it ran that evening, and the item stands on the pending list.

Wake-up judged against the mean of the last 100 ns
   Cutting the wake run from 170 to 160 ns, to save CPU time, moved the
   wake-up from 45.9 to 42.6 ns at tt, 43.1 to 42.9 ns at ss_cold and 53.0 to
   51.8 ns at ff_hot, with every row met (``signoff sim`` wake at the three
   corners, extracted core), though the circuit had not changed. The post
   script took the final frequency as the mean over the run's last 100 ns,
   and the carrier still rises slowly there: 2430.8 MHz from 60 to 70 ns,
   2431.9 MHz from 90 to 100 ns and 2432.19 MHz from 160 to 170 ns (tt, the
   CI run of the note above). A mean that starts at 60 or 70 ns lies 0.3 to
   0.4 MHz below the carrier at the end, and it moved with the end of the
   run. The wake and rewake post scripts now take the final frequency and
   amplitude over the run's last ref period, 31.25 ns, which averages the
   detector's pull at ref and lies after the one-shot has let pgate go,
   where ``check_steady`` holds every slow node within 1 to 1.7 mV of its
   DC target. On the run folders of that CI, without new simulations, the
   wake-up then reads 47.1 ns at tt, 43.1 ns at ss_cold and 55.0 ns at
   ff_hot, 56.7 ns at worst over the 20 samples, and the rewake's settling
   41.6, 33.7 and 53.0 ns. The wake bench stays at 170 ns. ``make
   timestep`` reads the effective step over the same last ref period.

Well and substrate taps without metal
   In the first drawn core only the centre n-tap of the varactor well
   carried vwell. The other four were metal islands, and the substrate taps
   beside the bank switches touched no metal at all. LVS merges such taps
   through the well and the substrate, and the extraction keeps capacitance
   only, so no bench saw them. A metal2 strap below the vtune bar now joins
   every n-tap of the varactor well, and a metal4 spine on the centre line
   takes vss from the NMOS pair's source bar up to the switches, whose taps
   join it on metal4 rather than on a metal2 bar over the bit nodes. Every
   tap of the core now reaches its net on metal alone. ``signoff run
   signoff/duftank_core.toml --only drc,lvs`` passes, and the planted fault
   ``rb_open_from_vgate`` still applies (6 lines further down) and still
   fails LVS. The new metal adds a little over 1 fF of extracted
   capacitance to each tank node, and the core bench's margin at tt reads
   50.10 MHz (``signoff sim`` core at the commit below, extracted core)
   against 50.77 MHz in the clean-clone CI before it.

   The well between each varactor finger and its taps is still missing
   from the extracted netlist. Each of the four varactor cells is 19.25 um
   by 5 um of diffusion between two taps 20.76 um apart, so with the body
   current spread evenly along the cell and drained at both ends, a cell
   sees Rsh / W (a / 12 + g / 2), where a is the diffusion length and g the
   0.67 um gap to each tap. With Rsh = 1700 ohm per square (SkyWater SKY130
   PDK documentation, "Parasitic Layout Extraction", section "Resistance
   Values") this is 659 ohm a cell, or 330 ohm for each varactor's two
   cells. The kit's Magic extraction rules use 950 ohm per square (1350 at
   the high corner), which would give 184 ohm. The figure is a lumped
   estimate and holds to about a factor of two, because the well under the
   p+ diffusion is thinner and the well around it is wider. With only the
   centre tap on vwell, as drawn before, each varactor's well was drained
   from one end over about 41 um, some 4.7 kohm by the same estimate.

   The pnoise bench was run at tt without and with 330 ohm between each
   varactor's body and vwell, both at commit "Core layout: varactor well
   taps strapped to vwell on metal2, bank switch substrate taps to vss by a
   metal4 spine" (2026-12-26, extracted core, other blocks schematic). The
   run without is ``signoff sim signoff/duftank.toml pnoise --corner tt
   --samples 0``. The run with is plain ngspice on a copy of that run's
   deck, with the core replaced by a copy of the merged extraction that
   holds the two resistors, and with the well probe moved from vwell to the
   mean of the two bodies so that the resistors' own noise is counted. Both
   were measured by ``tb/post_pnoise.tcl``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Without
        - With 330 ohm
      * - best code, worse edge
        - 1, bottom
        - 0, top
      * - carrier, MHz
        - 2396.6
        - 2482.4
      * - amplitude, V
        - 1.188
        - 1.138
      * - loaded Q
        - 8.20
        - 8.23
      * - Kvco, MHz/V
        - 495
        - 608
      * - leeson_dbc
        - -124.06
        - -123.05
      * - fm_varactor_dbc
        - -117.92
        - -116.14
      * - fm_vgate_dbc
        - -124.33
        - -122.54
      * - fm_well_dbc
        - -137.63
        - -130.66
      * - fm_tail_dbc
        - -124.56
        - -122.47
      * - pn_1mhz_dbc
        - -115.62
        - -113.83

   The estimate is 1.79 dB worse, and the limit of -110 dBc/Hz is still
   met, but only the small-signal resonance scan of the two runs compares
   like for like. In depletion the varactor's capacitance sits behind the
   well resistance, so at Vtune 0.2 V the resonance of every code rises by
   18 to 24 MHz, while at 1.6 V, where the channel reaches vtune directly,
   it moves by less than 0.1 MHz. That shift changes the bench's choice of
   code. Its transients, which give the amplitude, the pushing and the
   carrier's ratio to the resonance (1.0042 without, 0.9964 with), ran at
   code 0 without and at code 1 with, and its noise runs at code 1 without
   and at code 0 with. The columns therefore mix the well's effect with
   that of the code. The resistors' own noise raises fm_well_dbc by 5.5 dB
   against the noise at vwell alone, but that term stays 17 dB below the
   total and adds 0.07 dB to it. A comparison at a fixed code would need a
   further run, and the tuning benches have not been run with the well
   resistance.

   The merged extraction gives one varactor the whole source-side junction
   on vtune (as 145 um2, ps 1058 um) and the other none, with the drain
   sides equal (ad 36.25 um2 each). Both varactors' sources, drains and
   wells sit on the same nets, vtune and vwell, so the total junction
   between those nets is what the circuit sees, and the split has no
   effect on any bench.

Detector's comparator ran in normal operation
   The comparator's clock was ref gated with en alone, so with test low it
   still decided every 31.25 ns, and each decision kicked the tank. The hd2
   bench now runs to 392 ns with test low and fits the carrier's
   cycle-by-cycle frequency over eight ref periods from 140 ns, after the
   one-shot, with a mean, a drift and the first two harmonics of ref. Before
   the fix the carrier rose by about 80 kHz for 5 ns after each rising ref
   edge and fell by about 75 kHz for the next 3 ns. The fix takes the clock
   NAND's enable from ``run`` (en and test) through a new port of the
   detector. en still powers the followers and clears the flag, so the tank
   sees the same load in normal operation and in test mode. These are the
   spurs in dBc, before the fix at commit "Harmonic bench runs to 392 ns and
   fits the reference spurs over eight ref periods with test low" and after
   it at commit "Rows for the reference spurs at 32 and 64 MHz and for the
   idle detector; detector clock off the pending list" (``signoff sim`` hd2
   at each corner, extracted core, other blocks schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - 32 MHz before
        - 64 MHz before
        - 32 MHz after
        - 64 MHz after
      * - tt
        - -71.4
        - -73.5
        - -126.3
        - -94.5
      * - ss_cold
        - -77.0
        - -79.8
        - -122.3
        - -95.7
      * - ff_hot
        - -67.6
        - -69.3
        - -118.3
        - -94.2

   The rows ``spur_32mhz`` and ``spur_64mhz`` (at most -70 dBc) would have
   failed at ff_hot before the fix. The earlier estimate of about -62 dBc
   (52 kHz) at 32 MHz came from a sinusoid fitted to the settled part of a
   wake run at tt, which ends at 170 ns and so holds the end of the
   one-shot. That fit was not repeated, but a sinusoid fitted to the hd2
   run at tt from 60 to 170 ns reads -57 dBc, so a window that holds the
   one-shot's end reads high. The fit refuses a window shorter than eight
   ref periods.
   The detector bench's tenth trial repeats the 1.4 V trial with run low
   (row ``detector_idle``). It reads flag 0 and 8.5 uA against 57.1 uA with
   run high (tt), and with the clock gated by en again it reads flag 1 and
   55.4 uA. The model's detector also decides only while run is high, and
   the logic bench's case "flag low while test is low" fails on the old
   model. At tt the whole bench still reads count 76, flag 1 and a count
   error of 0.53 (0.30 at ss_cold, 0.11 at ff_hot), noosc reads count and
   flag 0, the detector's trip stays at 194.93 mV, the model bench's
   agreement is 0.124 % and the core bench's margin 50.78 MHz (``signoff
   sim`` on the fix's commit).

   A plain carrier of 2.37 to 2.50 GHz on a uniform 5 ps grid reads
   -131 dBc or less at 32 MHz and -137 dBc or less at 64 MHz, so the
   crossings and the fit add nothing near the limit. In the bench the floor
   is set by the simulator. With ref from the same waveform in a B source,
   which sets no breakpoints, the fixed macro reads -113.6 and -125.4 dBc at
   tt, and with ref held at 0 V -122.6 and -124.9 dBc (plain ngspice copies
   of the fixed tt run). The bench's 64 MHz line of about -95 dBc therefore
   comes from the breakpoints at the edges of the ref pulse. The same
   breakpoints lower the settled carrier from 2433.56 to 2431.58 MHz
   (0.081 %) at the same effective step of 5.00 ps. Every macro bench that
   takes ref from the harness carries this offset. The count rows compare the
   count with the same run's carrier, so they are not affected. No bench was
   changed for it.

   Moving the harmonic window to the run's last 100 periods, after the
   one-shot, moves HD2 from -56.6 to -57.5 dBc at tt (the same run cut at
   170 ns). The bench took 128 and 149 CPU s in two identical runs at tt
   after the fix, against 102 s at 170 ns, and 155 s before the fix, when
   the comparator's edges added time steps.

Tail not reachable by name on the extracted core
   The wake bench took gm / Id from the bias diode, because the extracted
   core's merged netlist kept Magic's device numbers, and the tail was
   ``X10`` there (``make extract`` at commit "Review: findings E1 to E7 of
   the drawn core listed as open, with no covering run yet"). Magic numbers
   its devices anew when the layout changes, so a bench cannot probe
   ``X10``. The finger merge now reads the core's schematic as well and gives
   each merged transistor the name of the one schematic transistor with the
   same model, length, gate, bulk and pair of drain and source nets, so the
   tail is ``xtail`` in both views. Devices without exactly one match, such
   as the dummies, keep Magic's name, and a name used twice fails the merge.
   Only names changed, and the wake bench's figures at tt equal those of the
   run before.

Wake variants on the first try
   The first ``tclsh tb/wake_variants.tcl decks`` stopped, because it
   refused the wake deck's ``wrdata`` line for its continuation line. The
   check for continuation lines now leaves out that line, which the long
   deck replaces whole. The first test of ``tb/post_longwake.tcl`` read a
   drift of 0.0005 ppm/us for -194 ppm/us, because the test wrote its carrier
   with -194e-6 where the writer takes a relative rate per second, which is
   -194. The test was wrong and now passes -194. A one-off copy of the long
   deck that measured the tank's common mode as (v(tank_p)+v(tank_n))/2 in
   a meas line was stopped, because ngspice's meas fails on an expression
   (checked on a two-source deck). It measures each tank node instead.

Crossings
---------

``make crossings`` runs the control, buffer, divider, detector and wake
benches once at each crossing of the specification's ranges (``signoff sim``
on ``tb/crossings.toml``, extracted core, other blocks schematic). Its first
run, on 2026-12-25 with the RC one-shot, held every buffer and divider row
at every crossing and missed these rows:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
   * - ss, 1.71 V, -40 C, res and cap low
     - ``oneshot_length``, ``oneshot_rearm``
     - 76.7 ns (90 to 130)
   * - ff, 1.71 V, 85 C, res and cap high
     - ``oneshot_length``, ``oneshot_rearm``, ``kick_delay``, ``pgate_settle``
     - 162 ns, 160 ns, 72.0 ns (at most 60), 95.9 ns (at most 80)
   * - sf, 1.71 V, -40 C
     - ``oneshot_length``, ``oneshot_rearm``, ``detector_large``
     - 86.4 ns, flag 0 at 1.4 V
   * - fs, 1.89 V, 85 C
     - ``oneshot_length``, ``oneshot_rearm``, ``kick_delay``, ``pgate_settle``
     - 138.8 ns, 62.1 ns, 99.9 ns

The one-shot is now timed from a copy of the pin current (see "One-shot
spread with the passives"), the detector has split tails (see "Detector
missed a large carrier at sf and -40 C"), and the boost leg is a mirror of
the pin current (see "Boost leg missed the diode's current density").

The final run (``make -j5 crossings`` on 2026-12-25, at the merge of the
three changes, extracted core, other blocks schematic) held every row of
the five benches at every crossing. These are its wake-up figures, in
nanoseconds:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``oneshot_length``, control bench
     - ``kick_delay``
     - One-shot, wake bench
     - ``pgate_settle``
     - ``wakeup``
   * - ss, 1.71 V, -40 C, res and cap low
     - 92.7
     - 32.9
     - 97.4
     - 43.9
     - 36.5
   * - ff, 1.71 V, 85 C, res and cap high
     - 113.3
     - 38.1
     - 117.6
     - 63.9
     - 52.0
   * - sf, 1.71 V, -40 C
     - 104.5
     - 36.1
     - 109.6
     - 55.9
     - 44.4
   * - fs, 1.71 V, -40 C
     - 100.6
     - 34.4
     - 105.1
     - 35.9
     - 36.8
   * - sf, 1.89 V, 85 C
     - 114.1
     - 39.9
     - 118.2
     - 71.9
     - 52.7
   * - fs, 1.89 V, 85 C
     - 110.9
     - 36.6
     - 114.7
     - 75.9
     - 62.6

The tune bench joined ``make crossings`` with the quiet varactor bias (see
"Varactor bias on a supply string"). It runs at ss and ff with both supply
ends and both temperature ends, the passives low at -40 C and high at 85 C.
These are its figures (``signoff sim`` on ``tb/crossings.toml`` at commit
"Hold string at twice the length, charge paths retrimmed to it; supply
pushing through the core's current; tests of the pushing sum", extracted
core, other blocks schematic); ``terminal_v`` is not a row there and is
shown for reference:

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``band_margin_mhz``
     - ``rising_steps``
     - ``terminal_v``, V
   * - ss, 1.71 V, -40 C, passives low
     - 28.0
     - 0
     - 1.834
   * - ss, 1.89 V, -40 C, passives low
     - 11.4
     - 4
     - 1.990
   * - ss, 1.71 V, 85 C, passives high
     - -6.5
     - 0
     - 1.788
   * - ss, 1.89 V, 85 C, passives high
     - -9.6
     - 0
     - 1.960
   * - ff, 1.71 V, -40 C, passives low
     - 14.7
     - 4
     - 1.816
   * - ff, 1.89 V, -40 C, passives low
     - 13.8
     - 4
     - 1.964
   * - ff, 1.71 V, 85 C, passives high
     - -26.8
     - 0
     - 1.775
   * - ff, 1.89 V, 85 C, passives high
     - -27.0
     - 0
     - 1.924

``tuning`` fails at the four hot crossings, where the passives are high.
There the top of code 0, at Vtune 0.2 V, lies in the flat part of the C-V
curve (2456.7 MHz at 0.2 V and 2456.1 MHz at 0.4 V at ff, 1.71 V, 85 C),
so no gate bias can lift it: the fixed capacitance is too large for the
band's top edge with the capacitors high and hot. The bank and the fixed
capacitors were not resized in this step, and the case stands on the
pending list.

``tuning_monotonic`` fails at the three cold crossings other than ss,
1.71 V, with four rising steps, one on every code from 0.2 to 0.4 V, of 49
to 65 kHz. Their cause is the bench's sweep, not the C-V curve. Each Vtune
step pushes charge through the varactors' junctions into vwell, whose
filter holds it for tens of microseconds: a plain ngspice copy of the
tune deck at tt, code 1, with vgate and vwell written out, shows vwell
rising by 1.3 mV on the first step and by 19.4 mV over the whole sweep,
and vgate by 0.25 mV and 8.9 mV. A higher vwell lowers the capacitance,
and in the flat part of the curve that outweighs the curve's own fall. In
the same deck at ff, 1.71 V, -40 C (code 0, first four plateaus, plain
ngspice) with vwell and vgate held by sources at their DC targets, the
carrier falls by 23 kHz from 0.2 to 0.4 V. Two larger well filters were
tried on a copy of the bias (not committed):

- 150 pF with the 0.5 mA divider (plain ngspice, the same deck): the
  carrier falls by 43 kHz, but the divider leaves vwell 13 mV above its
  target at the end of the one-shot.
- 150 pF with a 1.7 mA divider (``signoff sim`` tune at ff, 1.71 V,
  -40 C, and wake at tt and ss_cold): no rising step, each code falling by
  66 to 75 kHz from 0.2 to 0.4 V, but ``pgate_settle`` reads 112 and
  120 ns against its 80 ns and vwell ends 1.6 mV from its target, because
  the divider's drop leaves vdd as the one-shot ends.

The static curve falls, so a bench that measured every plateau from its
settled bias would read no rising step, but that needs a wake-up for every
plateau, about three times the tune bench's CPU time. The case stands on
the pending list with these three attempts.

The control, buffer, divider, detector and wake benches of ``make
crossings`` were not rerun on the quiet varactor bias; their figures above
are those of the string bias.

The sf, 1.71 V, -40 C case cannot be a row of ``signoff/duftank.toml`` for
the detector alone. ``signoff`` judges a row at every corner of its
configuration, a row's ``corners`` can only name corners that the
configuration defines, and ``at`` moves the supply, the temperature and
deck parameters but not the process. A corner added there would also run
every locked row, so the case stays in ``tb/crossings.toml``, which
``make crossings`` runs.

Time step
---------

``make timestep`` checks that the tune and wake figures do not depend on the
simulator's step or tolerance. It is not part of ``make test``. It runs each
bench once at tt through ``signoff sim`` at the bench's own maximum step (tune
9.7 ps, wake 5 ps, which were 5 ps and 3.5 ps in the earlier runs below), then runs plain ngspice on copies of the deck that signoff
prepared in that run's folder, changed only in the transient line or by one
added ``.options reltol`` line. The copies rerun both benches at half the
step, and the tune bench at its own step with a tenth of the deck's reltol
(1e-4 against ngspice's default of 1e-3). At most two simulations run at once,
and the check takes about 35 minutes and 51 CPU minutes. You find the runs
and ``summary.txt`` in ``build/timestep``. An unmodified copy of the wake
deck, run the same way, wrote a waveform file identical to that of signoff's
own run.

Trapezoidal integration lowers the carrier by (w h)^2 / 12, so every
frequency is corrected to f / (1 - (w h)^2 / 12) before two runs are
compared, with w = 2 pi f taken from the measured frequency. The step h comes
from the time points inside each measurement window as
sqrt(sum h^3 / sum h), which is the maximum step wherever ngspice holds it and
follows the simulator where a tighter reltol shortens the step. A run whose
effective step is above its maximum step is refused. These limits apply:

.. list-table::
   :header-rows: 1

   * - Comparison
     - Figure
     - Limit
   * - tune, its step against half of it
     - largest difference of the 32 corrected frequencies (four codes, eight
       Vtune plateaus)
     - 0.01 %
   * - tune, its reltol against a tenth of it, at its step
     - the same
     - 0.01 %
   * - wake, its step against half of it
     - wake-up time
     - 1 %
   * - wake, its step against half of it
     - settled carrier, corrected
     - 0.01 %

The 0.01 % is the design review's limit for the tune bench at two steps, and
it is applied to the wake's carrier as well. The wake-up time is read from a
frequency taken cycle by cycle over four carrier periods, so it cannot be
resolved much finer than one period (0.41 ns). 1 % of a 70 ns wake-up is under
two periods.

The run of 2026-12-25 (``make timestep``, tt, extracted core with the other
blocks as schematics) gave these figures, each the finer run against the
coarser one:

.. list-table::
   :header-rows: 1

   * - Comparison
     - Result
     - Where
     - Status
   * - tune, 5 ps against 2.5 ps
     - +0.0122 % (raw +0.0502 %)
     - code 0, Vtune 1.2 V
     - missed
   * - tune, reltol 1e-3 against 1e-4 at 5 ps
     - +0.0090 %
     - code 0, Vtune 1.2 V
     - met
   * - wake, wake-up time
     - 70.28 ns against 70.27 ns, -0.014 %
     -
     - met
   * - wake, settled carrier
     - 2432.790 MHz against 2432.795 MHz, +0.0002 % (raw +0.0181 %)
     -
     - met

The correction accounts for the tank's error. On the flat parts of every code
(Vtune 0.2 to 0.8 V and 1.6 V) the 5 ps and 2.5 ps runs agree within
0.0008 %, where the raw frequencies differ by 0.030 % to 0.041 %. What is left
sits on the steep part of the varactor's C-V curve: 0.0018 % to 0.0047 % at
1.0 V, 0.0058 % to 0.0122 % at 1.2 V and 0.0022 % to 0.0047 % at 1.4 V. A
tighter reltol moves the same points the same way and by a similar amount
(0.0090 % at code 0 and 1.2 V), which points to the accuracy of the
varactor's strongly nonlinear charge there rather than to the tank's bias.
One more plain ngspice copy of the tune deck, at 2.5 ps and reltol 1e-4
(1358 CPU s), separates the two settings. Against that run, 5 ps at reltol
1e-4 reads within 0.0033 % (code 0, Vtune 1.2 V), and 2.5 ps at reltol 1e-3
within 0.0006 %. The tune bench at reltol 1e-4 took 715 CPU s against 660 s,
so that setting is the cheap fix. It is not made yet, because it moves the
tune bench's figures, and ``make timestep`` would then also have to show
reltol 1e-5 against 1e-4. The band margin is read at Vtune 0.2 and 1.6 V,
where the runs agree, so this error does not reach it. Note that the bench's
raw frequencies still carry the (w h)^2 / 12 bias, 0.046 % at 2.37 GHz and
5 ps, so the low end of code 0 at tt reads 2369.8 MHz where the corrected
value is 2370.8 MHz, and its 30.2 MHz margin is 29.2 MHz.

The tune bench now runs at reltol 1e-4, and ``make timestep`` compares it
with a tenth of that, 1e-5. Its second run (2026-12-25 from 10:34, tt,
extracted core, other blocks schematic, with the bias block's new start and
the RC one-shot) passed every comparison. The tune bench at 2.5 ps reads at
most +0.0033 % from 5 ps (code 0, Vtune 1.2 V, raw +0.0413 %), reltol 1e-5
reads at most +0.0064 % from 1e-4 (code 0, Vtune 1.2 V), the wake-up time
agrees within 0.0091 % (48.26 ns) and the settled carrier within 0.0002 %.
The tune bench took 832 CPU s at reltol 1e-4 in that run.

A run with the wake bench at 4 ps failed, because its half-step wake run
aborted (see "Wake bench at a 4 ps step"). With the wake bench back at 3.5 ps
and 170 ns long, the run of 2026-12-25 from 17:21 (tt, extracted core, other
blocks schematic) passed every comparison: tune at 2.5 ps within +0.0032 %
of 5 ps (code 0, Vtune 1.2 V, raw +0.0412 %), reltol 1e-5 within +0.0064 % of
1e-4 (code 0, Vtune 1.2 V), the wake-up within -0.0078 % (45.88 ns) and the
settled carrier within +0.0002 % (raw +0.0181 %).

With the tune bench at 9.7 ps (see "CPU budget exceeded once the model and
the flow were added"), the run of 2026-12-25 from 22:56 on commit "Tune
bench at 9.7 ps with the trapezoidal bias removed per plateau, the bank
fault at release only, one shared step correction" (tt, extracted core,
other blocks schematic) passed every comparison: tune at 4.85 ps within
-0.0093 % of 9.7 ps (code 0, Vtune 1.2 V, raw +0.1215 %), reltol 1e-5 within
-0.0054 % of 1e-4 (code 0, Vtune 0.2 V), the wake-up within -0.0078 %
(45.88 ns) and the settled carrier within +0.0002 %. The effective step of
the 9.7 ps tune run is 8.5 to 9.4 ps, and the tune half-step comparison
uses 93 % of its 0.01 % limit, so a coarser tune step would need a finer
correction than (w h)^2 / 12.

With the wake bench at 5 ps and its final frequency taken over the last ref
period (see "CI over its time budget on a slower day"), the run of
2026-12-26 from 02:34 (tt, extracted core, other blocks schematic, the
working tree of this change) passed every comparison: the wake-up at 2.5 ps
within -0.017 % of 5 ps (47.11 ns against 47.12 ns), the settled carrier
within +0.0006 % (raw +0.0370 %), and the tune bench as before, within
-0.0093 % at half its step and -0.0054 % at a tenth of its reltol.

Tail saturation
---------------

The row ``tail_headroom`` asks for a tail Vds of at least 0.15 V, which does
not say whether the tail is saturated. The wake bench therefore also prints
``tail_vdsat_v``, the tail's own Vdsat from its BSIM4 operating point in the
enabled operating point after the transient, and ``tail_vds_minus_vdsat_v``,
the tail's Vds over the last 50 ns of the transient less that Vdsat. These
figures come from run D of the datasheet (the clean-clone ``.ci/run`` at
commit "Long wake runs also hold vgate and vwell against their DC targets
and fit their drift", extracted core, other blocks schematic). The last
column is the range of the tail's Vds under the 2 f0 ripple over the last
20 ns, read from ``wake.txt`` of the first runs of the figure, at commit
"Wake bench prints the tail's Vds - Vdsat, with Vdsat from the tail's own
BSIM4 operating point", whose mean Vds and Vdsat agree with run D within
2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail Vds, V
     - Tail Vdsat, V
     - Vds - Vdsat, V
     - Vds over the ripple, V
   * - tt
     - 0.373
     - 0.259
     - 0.113
     - 0.353 to 0.393
   * - ss_cold
     - 0.244
     - 0.231
     - 0.013
     - 0.192 to 0.279
   * - ff_hot
     - 0.520
     - 0.280
     - 0.240
     - 0.480 to 0.546

At ss_cold the tail is saturated by 13 mV on average and runs in triode for
part of every carrier period. This is kept as a choice: the headroom there,
1.71 V less the two pairs' gate voltages, leaves no room for a tail that is
saturated by a margin, and the tail current, the wake-up and the phase
noise are met there. Its price is the supply's reach into the tail
current. In run D's pnoise bench the core current moves by 1.92 mA per volt
of supply at 1 MHz at tt, which the tail pushing of -25.2 MHz/mA turns into
most of the 43.9 MHz/V from the supply. At ss_cold it moves by 4.00 mA/V
(0.83 mA/V at ff_hot), the pushing is -44.4 MHz/mA, and the supply reaches
the carrier with 177.5 MHz/V, so the
supply's FM term, -112.0 dBc/Hz there, misses the row ``fm_supply`` (see
"Supply FM term over its row"). No row judges Vds - Vdsat.

Supply FM term over its row
---------------------------

The pnoise bench drives the LDO's output with a small signal at 1 MHz and
at 1 Hz and sums three paths to the carrier, each a node's complex transfer
from the supply times the carrier's sensitivity to it: vgate (against
Vtune's Kvco), vwell (the bench's well probe) and the core's supply current
(the tail pushing from two pin currents). The row ``fm_supply`` holds the FM
term of 20 nV/rtHz at 1 MHz at or below -125 dBc/Hz at every corner. Run D
reads, at the band edge where the term is larger:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vgate from the supply at 1 MHz
     - 0.0173
     - 0.0293
     - 0.0125
   * - vwell from the supply at 1 MHz, magnitude
     - 0.0070
     - 0.0059
     - 0.0085
   * - core current from the supply at 1 MHz, mA/V
     - 1.92
     - 4.00
     - 0.83
   * - pushing from the supply at 1 MHz, MHz/V
     - 43.9
     - 177.5
     - 12.6
   * - FM term, dBc/Hz
     - -124.1
     - -112.0
     - -135.0

The hold string itself passes a four-thousandth of the supply to vgate at
1 MHz. The 0.017 that the bench reads comes from the tank's common mode,
which follows the supply through the tail and reaches the varactor gates
through the coupling capacitors. The tail's share is the largest, and it
grows at ss_cold, where the tail sits at the edge of triode. Three attempts
were made on copies of the core and the bias, each read by ``signoff sim
pnoise --corner tt --schematic`` (schematic core, 2026-12-26, not
committed):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pushing, MHz/V
     - FM term, dBc/Hz
     - Phase noise, dBc/Hz
   * - the quiet varactor bias as built (extracted core: 43.9, -124.1)
     - 45.6
     - -123.8
     - -115.9
   * - tail and bias diode 1.5 times wider, at lower Vdsat
     - 37.8
     - -125.4
     - -115.8
   * - tail and bias diode at L = 1 um and twice the width
     - 47.9
     - -123.4
     - -116.4

The wider tail meets the row at tt on the schematic, by 0.4 dB, but leaves
ss_cold, where the tail is in triode, far from it, and it was not drawn.
Meeting the row at every corner needs the tail saturated with margin at
ss_cold, which the headroom does not give, or a supply path to the tail
that the pushing cancels. The row stands on the pending list.

The tune bench's plateaus were kept at one ref period. The detector no
longer pulls the carrier with test low, but each plateau also gives the
varactor gates 19 ns, about 3.7 times Rb (Cc + Cvar), to settle before its
12 ns window, and a shorter plateau would cut that. ``make timestep`` was
not rerun on the quiet bias.

Slow and late pin currents
--------------------------

Every bench drives ``ibias`` as a 1 ns step at the ``en`` edge. ``make
pinwake`` writes copies of the wake deck with other pin currents into
``build/wake_variants`` with ``tb/wake_variants.tcl`` and runs them at tt and
ss_cold through ``signoff sim`` on ``tb/wake_variants.toml``, 400 ns long at a
2.5 ps maximum step. Each run is judged against the step run of its corner
over the same last ref period, and pgate against the diode node's DC
target. ``build/wake_variants/pinwake.txt`` holds the report. These figures
come from ``make -j8 pinwake`` on 2026-12-26 from 06:42 at commit "Merge
branch 'e567-wake'" (the quiet varactor bias, extracted core, other blocks
schematic). The wake-up counts from the ``en`` edge, and the carrier's
distance is that of the last ref period from the step run's. The first runs
of the target, on the string bias before it, gave the same picture within a
few nanoseconds and a few tens of ppm.

.. list-table::
   :header-rows: 1

   * - Pin current
     - Corner
     - Wake-up, ns
     - One-shot, ns
     - pgate settled, ns
     - pgate at the end, mV
     - Carrier at the end, ppm
   * - step
     - tt
     - 41.5
     - 111.9
     - 67.9
     - +0.31
     - 0
   * - step
     - ss_cold
     - 42.4
     - 121.2
     - 75.9
     - +0.37
     - 0
   * - 20 ns time constant
     - tt
     - 58.3
     - 131.2
     - 95.9
     - +0.80
     - +106
   * - 20 ns time constant
     - ss_cold
     - 76.7
     - 140.3
     - 99.9
     - +0.57
     - +36
   * - 40 ns time constant
     - tt
     - 147.1
     - 150.1
     - not settled
     - +5.30
     - +947
   * - 40 ns time constant
     - ss_cold
     - 138.4
     - 159.3
     - not settled
     - +3.75
     - +587
   * - 100 ns time constant
     - tt
     - not settled
     - 195.5
     - not settled
     - +25.6
     - +4709
   * - 100 ns time constant
     - ss_cold
     - not settled
     - 205.7
     - not settled
     - +20.3
     - +3553
   * - step 200 ns after ``en``
     - tt
     - 239.9
     - 312.0
     - 268.0
     - +0.30
     - +10
   * - step 200 ns after ``en``
     - ss_cold
     - 243.1
     - 321.3
     - 276.0
     - +0.34
     - -3

The one-shot's timer integrates a copy of the pin current, so a current that
settles with a time constant tau stretches the one-shot by about tau, and
the tail gate is let go while the current is still short by about
exp(-1 - 112 ns / tau). That is 0.1 % for 20 ns, 2.3 % for 40 ns and 14 %
for 100 ns at tt. The waveforms of the first runs agree: at the end of the one-shot the
diode node is 4.1 and 24 mV above its DC target for 40 and 100 ns at tt,
which the diode's gm / Id makes 2.7 % and 17 % of the current. After the one-shot,
pgate follows the diode node only through Rf and Cf, some 30 us, so the tail
current and the carrier keep that error for tens of microseconds. With 40 ns
the carrier is still 0.095 % above the step run's at 400 ns at tt, with
100 ns it is 0.47 % above it. With 20 ns the wake-up grows to 58 ns at tt and
77 ns at ss_cold, because the carrier enters the 0.1 % band only once the
pin current is within about 2 % of its final value, and the carrier ends
within 106 ppm of the step run's. pgate then takes 96 to 100 ns to come
within 1 % of the tail current and the one-shot 131 to 140 ns, beyond the
80 ns of ``pgate_settle`` and the 130 ns of ``macro_oneshot``, whose limits
are set for the step. A current that starts 200 ns after ``en`` keeps the
one-shot running until its copy has timed it, and the macro then wakes up
39.9 ns (tt) and 43.1 ns (ss_cold) after the current starts, as after a step
at the ``en`` edge. The datasheet therefore asks for a pin current that
settles to 1 % within the first 90 ns of the one-shot, a time constant of
at most 20 ns, and allows it to start late.

Long wake runs
--------------

``make longwake`` writes a copy of the wake deck 1.2 us long at a 2.5 ps
maximum step (``LONGWAKE_STEP``), with the supply's window moved to the
run's last 20 ns and only the tank, ``en``, pgate and the diode node
written, and runs it at ss_cold and at sf, 1.71 V, -40 C
(``sf_cold_low_supply`` of ``tb/crossings.toml``), side by side with
``make -j2 longwake``. ``tb/post_longwake.tcl`` prints pgate's offset from the diode node's DC
target over whole carrier periods in the last 20 ns, pgate's drift from a
line fitted to its 4 ns means over the last microsecond, and the carrier's
drift from a line fitted to its cycle-by-cycle frequency over the same
microsecond. ``build/wake_variants/longwake.txt`` holds the report. These
figures come from its runs of 2026-12-26 from 05:14 (commit "make pinwake
also runs a pin current settling with 40 ns", extracted core, other blocks
schematic), which took 16 CPU minutes each:

.. list-table::
   :header-rows: 1

   * - Corner
     - pgate at the end, mV
     - pgate drift, mV/us
     - Carrier, MHz
     - Carrier drift, ppm/us
   * - ss_cold
     - +0.399
     - +0.108
     - 2366.98
     - +17.5
   * - sf, 1.71 V, -40 C
     - +0.358
     - +0.076
     - 2469.61
     - +14.0

The design review's finding E7 ran the same deck 1.5 us long at 3.5 ps at
sf, 1.71 V, -40 C, where pgate crossed the diode node at about -1 mV/us and
the carrier fell by 194 ppm/us over the last microsecond. At 2.5 ps both
drifts have changed sign and are some ten times smaller, which looked like
integration error that a finer step removes. Finer steps do not remove it.
The same long deck was rerun at ss_cold with only its transient line or one
added options line changed (one-off copies in ``build/wake_variants``, run
by ``signoff sim`` on configurations written beside them, extracted core,
other blocks schematic, 2026-12-26 from 05:40). The effective step over
the last ref period equals the maximum step in every run.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Integration, reltol
     - pgate at the end, mV
     - pgate drift, mV/us
     - Carrier drift, ppm/us
     - CPU, s
   * - 2.5 ps
     - trapezoidal, 1e-3
     - +0.399
     - +0.108
     - +17.5
     - about 970
   * - 2.5 ps
     - trapezoidal, 1e-4
     - +0.395
     - +0.106
     - +17.2
     - 928
   * - 1.75 ps
     - trapezoidal, 1e-3
     - +0.677
     - +0.363
     - +62.4
     - 1531
   * - 1.75 ps
     - trapezoidal, 1e-4
     - +0.664
     - +0.351
     - +60.4
     - 1243
   * - 1.75 ps
     - gear, 1e-3
     - +0.572
     - +0.277
     - +47.2
     - 1412
   * - 1.25 ps
     - trapezoidal, 1e-3
     - +0.676
     - +0.360
     - +62.0
     - 1694

At sf, 1.71 V, -40 C the 1.75 ps run reads +0.674 mV, +0.363 mV/us and
+71.7 ppm/us. The drift does not depend on reltol, and at 1.75 and 1.25 ps
it agrees within 1 %, so it has converged. The -1 mV/us at 3.5 ps is
integration error, but the converged drift is not: pgate rises away from
the diode node at about 0.36 mV/us, which on the 5 pF of pgate is a net
1.8 nA into the node, against the 0.1 nA that Rf returns at 0.67 mV. The
operating point puts pgate 11 uV from the diode node, so no DC path carries
that current. If it held, pgate would settle some 11 mV above the diode node
with the filter's 30 us, the tail would carry about 8 % less and the carrier
would end some 0.2 % above its value at 1.2 us. The runs do not show where
the current comes from.

A copy of the 1.75 ps run that also measured the means of the slow nodes
over 20 ns at 0.2, 0.7 and 1.18 us (ss_cold, same figures as the 1.75 ps
run) found the supply, the diode node, vgate and vwell steady within
0.05 mV. Meanwhile pgate rose by 0.32 mV, the tail current fell from
2.2384 to 2.2329 mA, and the tail's drain fell by 0.76 mV and the tank's
common mode by 0.44 mV. A falling drain would pull pgate down through the
tail's gate-drain capacitance, so the drain does not drive the drift either.
The same 1.75 ps deck on the schematic core (``--schematic``, ss_cold,
1236 CPU s), where the tail's drain is on source_p rather than on vdd,
drifts three times as fast: pgate ends 1.45 mV above the diode node and
rises at 1.06 mV/us, and the carrier rises at 212 ppm/us. The drift is
therefore no artefact of the extracted tail's reversed drain and source.

The wake bench sees little of this drift, because it ends some 50 ns after
the one-shot, in which pgate moves by about 0.02 mV at 0.36 mV/us. Use
``make longwake LONGWAKE_STEP=1.75p`` for a converged figure (about
25 CPU minutes a run). Finding the current needs the currents of the
devices on pgate, averaged over a long run at 1.75 ps, which has not been
done.

``make -j2 longwake`` was rerun on the quiet varactor bias, whose long deck
also writes vgate and vwell, on 2026-12-26 from 07:23 at commit "Long wake
runs also hold vgate and vwell against their DC targets and fit their
drift", at 2.5 ps, while run D's CI shared the machine (extracted core,
other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - pgate, mV; mV/us
     - vgate, mV; mV/us
     - vwell, mV; mV/us
     - Carrier drift, ppm/us
   * - ss_cold
     - +0.495; +0.178
     - -0.040; -0.123
     - -0.857; -0.077
     - +26.3
   * - sf, 1.71 V, -40 C
     - +0.451; +0.160
     - +0.432; -0.112
     - -0.670; -0.062
     - +28.1

Each pair is the node's offset from its DC target at the end and its drift
over the last microsecond. The hold string returns vgate's offset of a few
tenths of a millivolt in about 120 us, some 0.003 mV/us, so the drift of
-0.12 mV/us is a net 7 nA out of vgate's 60 pF that its DC operating point
does not have. Through the full Kvco it is worth some -25 ppm/us, and the
carrier drifts faster than on the string bias (+26 against +17.5 ppm/us at
ss_cold). One explanation is that the varactors' charge follows the
amplitude, which moves with the tail current as pgate drifts; no run
separated it from integration error, and the deck was not run at 1.75 ps on
the quiet bias. So the runs do not show that the redesigned bias adds no
drift of its own, and the drift of the long runs stands on the pending
list.

Model records
-------------

The ``model`` bench fits the real-number model at each corner from four
transistor runs of the whole macro, one a bank code, from power-down to
170 ns: Vtune at 0.9 V through wake-up, then ten plateaus of 10 ns. The fit
takes Vtune 0.2, 1.0, 1.2, 1.4 and 1.6 V, and the model is checked in Icarus
at 0.5, 0.9, 1.1, 1.3 and 1.5 V for every code. The committed parameter
files in ``model/params`` come from its runs at tt, ss_cold and ff_hot
(``make model-fit`` and ``make model-params``, extracted core, other blocks
schematic), whose largest check errors were 0.127, 0.150 and 0.113 %.

The records too long for CI run the model from those files in Icarus. Both
were run on 2026-12-25 at commit "Merge the model fit bench, the fitted
parameters of each corner and the planted bank fault".

``make model-curves`` writes the tuning curve of every code at every corner
at a 10 mV step. The divided clock agrees with the model's frequency within
2.5e-9 at every corner. The range of each code, codes 0 to 3:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, MHz
     - Budget
   * - tt
     - 200.4, 186.9, 174.8, 164.0
     - missed for codes 1 to 3
   * - ss_cold
     - 178.5, 165.5, 154.0, 143.8
     - missed for every code
   * - ff_hot
     - 219.3, 205.7, 193.4, 182.3
     - missed for codes 2 and 3

``make model-count`` drives the counter RTL with the model's clk_div at
every code and at Vtune from 0.2 to 1.6 V in 50 mV steps (116 points a
corner) and compares the count with f x 500 ns / 16. The worst errors are
+0.974 at tt (code 1, 0.80 V), +0.794 at ss_cold (code 3, 0.85 V) and +0.946
at ff_hot (code 2, 0.55 V), each within one count.

The planted fault ``bank_bit1_at_bit0_size`` draws the bank's bit-1
capacitors at bit 0's size in both the schematic and the layout script, so
LVS still matches. In a patched copy the ``model`` bench read 0.877 % at tt,
0.945 % at ss_cold and 0.800 % at ff_hot, each over the 0.5 % limit, because
the fit's linear bank term cannot follow codes whose steps are no longer
binary.

That fault runs only with ``signoff run --release``, and no release run was
made on the benches of this step's CI cuts. After that CI, on a clean clone
of commit "Design notes: the CI time cuts, the wake-up's final span and the
CPU table from make cpu of 2026-12-26" with the fault's patch applied and
``make extract`` rerun, ``signoff sim signoff/duftank.toml model --corner
tt`` still read 0.8769 % against the 0.5 % limit (2026-12-26, 188 s of
CPU). ss_cold and ff_hot were not rerun.

CPU time
--------

``make cpu`` times one ``signoff sim`` of every bench at typical with no
mismatch samples, on the extracted core, one target a bench. The table is
from ``make -j6 cpu`` on 2026-12-26 from 07:13, at commit "Merge branch
'e567-wake'" (the quiet varactor bias, the detector clocked by run and the
392 ns hd2 bench with its spur fit), with two ``signoff sim`` runs of another
worktree sharing the machine. The flow build's time is the one that ``make
flow`` records, and the unit and d_cosim tests were timed on their own
(``make unit``, ``make cosim-test``, 2026-12-26 07:22). The pd and pnoise
logs exit 1 because their runs at tt miss rows (``powerdown_current``, which
is judged at ff_hot alone, reads 2.03 uA at tt; ``fm_supply`` is pending),
not because the runs failed. Every bench took less CPU time than in the
table of the step before. Part of that is the design: with test low the
detector no longer clocks, which takes the time steps at its edges out of
tune, wake, rewake and pnoise (wake 66.6 s against 108 s, rewake 169 s
against 283 s). Part is the machine: the buffer and divider benches, whose
decks did not change, took 34.4 and 94.4 s against 54 and 132 s. The same
deck timed on different days has differed by up to 60 %, so each figure
carries that much spread. The runs column counts what ``make test`` runs: three corners, 20 mismatch
samples more for wake and detector, one corner for pd and power, and the
planted control fault's three runs. The bank fault's three model runs come
only with ``make release``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time now
     - CPU time, s
     - Runs in ``make test``
     - CPU minutes in ``make test``
   * - tune
     - 4 x 325 ns at 9.7 ps, reltol 1e-4
     - 375.4
     - 3
     - 18.8
   * - wake
     - 170 ns at 5 ps
     - 66.6
     - 23
     - 25.5
   * - rewake
     - 460 ns at 5 ps
     - 168.9
     - 3
     - 8.4
   * - pnoise
     - band scan, 2 x 200 ns at 9.7 ps, two band edges, supply transfer
     - 123
     - 3
     - 6.2
   * - whole
     - 1.46 us at 10 ps
     - 438.2
     - 3
     - 21.9
   * - noosc
     - 1.46 us at 50 ps
     - 67.4
     - 3
     - 3.4
   * - pd
     - 960 ns at 20 ps
     - 75.8
     - 1
     - 1.3
   * - power
     - 237.5 ns at 5 ps
     - 99.5
     - 1
     - 1.7
   * - hd2
     - 392 ns at 5 ps
     - 158.7
     - 3
     - 7.9
   * - buffer
     - block
     - 34.4
     - 3
     - 1.7
   * - divider
     - block, 2.7 and 3.3 GHz at 2 ps, two stopped-clock cases
     - 94.4
     - 3
     - 4.7
   * - detector
     - block, 10 trials of 98.5 ns at 20 ps
     - 12.4
     - 23
     - 4.8
   * - control
     - block
     - 2.5
     - 6
     - 0.2
   * - model
     - 4 codes x 170 ns at 9.7 ps, side by side, and a detector search
     - 188.9
     - 3
     - 9.4
   * - logic
     - Icarus, 31 cases
     - 0.9
     - 2
     - 0.0
   * - flow
     - reads the flow's reports
     - 0.8
     - 1
     - 0.0
   * - core (``signoff/duftank_core.toml``)
     - 4 codes x 180 ns at 9.7 ps
     - 110.5
     - 3
     - 5.5
   * - flow build (``make flow``)
     - OpenROAD flow and two OpenSTA power runs
     - 43.2
     - 1
     - 0.7
   * - unit tests
     - ``tclsh tests/run_tests.tcl``
     - 83.3
     - 1
     - 1.4
   * - d_cosim tests (``make cosim-test``)
     - three co-simulations of the counter
     - 1.8
     - 1
     - 0.0

Run D's clean-clone ``.ci/run`` took 29.4 minutes on 8 cores and 164 CPU
minutes (9774 s user, 80 s system), while two ``make longwake`` runs of
about 16 CPU minutes each and runs of another worktree shared the machine,
so its wall time is not that of the CI alone. A second clean-clone
``.ci/run`` at commit "Pending list: the plan's varactor bias line, still
ratios of vdd at DC and without threshold tracking", with nothing else
running, took 20.0 minutes on 8 cores and 150.5 CPU minutes (8958 s user,
69 s system), with every row's figure equal to run D's.

The runs add up to about 124 CPU minutes with the tests and the build,
against the budget of 200. At the 1.4 to 1.6 times slower speed of the
block benches on the day of the table before, they would come to 174 to
198 CPU minutes.

``make -j6 cpu`` on the same decks in the evening of 2026-12-26, after the
clean-clone ``.ci/run`` at commit "Pending list: the varactor bias row's
C-V claim names the crossings that make crossings runs, which leave out ff,
-40 C with high passives", with nothing else running, took 1.5 to 2.1
times the CPU time of the table (tune 630 s, wake 139 s, rewake 329 s,
pnoise 262 s, whole 760 s, hd2 264 s, model 302 s, core 182 s). With
``make unit`` (132 s) and ``make cosim-test`` (3 s) timed on their own, the
runs of ``make test`` add up to about 223 CPU minutes, over the budget of
200. It stands on the pending list (``ci_time_budget``).

The cuts of the step before, each checked against the CI run before it at
the corner named (``signoff sim``, extracted core, other blocks
schematic):

- detector at 20 ps instead of 5 ps: the trip level moves by at most
  0.013 mV and the offset sigma by at most 0.0006 mV (tt, ss_cold);
- whole at 10 ps instead of 7 ps and 1.46 us instead of 1.56 us, 18 ns after
  the frame's last bit: the carrier reads up to 0.08 % lower, as the
  trapezoidal error predicts, the count errors stay below 0.6 and every row
  is met (tt, ss_cold);
- noosc at 50 ps and 1.46 us: count and flag 0 (tt, ff_hot);
- wake at 170 ns instead of 200 ns: wake-up within 2 ns, every row met (tt,
  ss_cold, ff_hot);
- pnoise transients of 200 ns with the carrier read from 100 ns instead of
  150 ns: the estimate moves by 0.01 dB (tt, ss_cold);
- hd2 at 170 ns, power at 237.5 ns averaged after the one-shot, pd enabled
  for 150 ns instead of 300 ns: HD2 within 0.05 dB (ss_cold), power 10.14 mW
  against 10.11 mW (tt), power-down current 0.420 uA against 0.406 uA
  (ff_hot).

Two further cuts were tried and dropped: benches started at the enabled
operating point (see "Benches started at the enabled operating point") and
the wake bench at 4 ps (see "Wake bench at a 4 ps step").

``make test`` also runs the two sign-off configurations side by side, so the
core's three 4-minute runs take cores that the macro's runs leave idle near
their end. The last clean-clone ``.ci/run`` before these cuts, at commit
"Shorter tune and rewake runs behind the faster wake-up", took 32.3 minutes
on 8 cores against the budget of 30. The clean-clone ``.ci/run`` at commit
"CPU table from make cpu on the shorter runs, time-step record, ci_time off
the pending list" (empty HOME, 8 cores) passed in 20.6 minutes. Its macro
runs add up to 152.5 run-minutes (wake 46.6, tune 35.9, whole 23.1, rewake
12.6, pnoise 11.6, the rest 22.7), each taken from its deck to its last log
line while up to eleven ran at once, and the core's three runs to 16.4, so
with the tests the run used about 171 core-minutes.

The clean-clone ``.ci/run`` at commit "Design notes: the CI time cuts, the
wake-up's final span and the CPU table from make cpu of 2026-12-26" (empty
HOME, 8 cores, 2026-12-26 from 03:12, nothing else running) passed in 21.0
minutes, with 9205 s user and 72 s system, 154.6 CPU minutes, against 30
and 200. The clean-clone run before these cuts took
35.4 minutes and about 254 CPU minutes (see "CI over its time budget on a
slower day"). The clean-clone ``.ci/run`` at commit "Review: findings E1 to E7 of
the drawn core listed as open, with no covering run yet" (empty HOME, 8
cores, 2026-12-26 from 03:49), with the core bench measured by its post
script, passed in 19.3 minutes with 8542 s user and 65 s system, 143.5 CPU
minutes. Its macro figures equal those of the run before, and the core's
margin reads 50.77, 42.88 and 40.31 MHz at tt, ss_cold and ff_hot.
