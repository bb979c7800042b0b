Design review
=============

The plan was reviewed before design work started, by working concrete cases
through it at the worst corner. A second reading of the plan added three cases
(R1 to R3). This table keeps each finding with its severity, the fix now in
the design, and the bench or run that covers it. "In CI" means that the bench
runs at tt, ss_cold and ff_hot in ``signoff run signoff/duftank.toml``, as
called by ``make test``. Each such bench has run in the second full
``signoff run`` (build/signoff/full2, after the buffer change) and in
``.ci/run`` on a clean clone of main at the end of the same step. Every
figure quoted here is from the schematic, from the second full run unless
the row names another run.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At ss, 1.71 V and -40 C the lvt thresholds and the PMOS body effect
       push VgsN + abs(VgsP) to 1.55 to 1.75 V, so the tail leaves saturation.
     - serious
     - The PMOS pair sits in its own n-well on its common source. Pairs are
       sized for moderate inversion, and the tail is 25 fingers of the
       diode's unit.
     - wake bench prints ``vgs_n_v``, ``vgs_p_v``, ``tail_vds_v`` and
       ``tail_ma`` at every corner, in CI. Rows ``tail_headroom`` and
       ``tail_current`` hold the budget.
   * - O2
     - Rb of 11 kohm on each varactor gate modulates the carrier as much as
       the whole Leeson term.
     - serious
     - Rb is 1.5 kohm (res_high_po, w 1 um). The phase-noise figure is the
       power sum of the Leeson term and the FM terms.
     - pnoise bench prints ``leeson_dbc``, ``fm_varactor_dbc`` and the sum at
       every corner, in CI. The FM arithmetic is tested against a hand value
       in ``tests/post_scripts.test``.
   * - O3
     - An off bank switch biased at vdd sees vdd plus the coupled swing,
       about 2.2 V at ff_hot.
     - minor
     - The control block drives the off-state bias to about 1.16 V at typical (vdd - 0.64 V).
     - tune bench prints ``terminal_v``, the largest voltage across any
       terminal pair of the switches and varactors, held to 1.95 V by the
       row ``terminal_voltage`` at every corner, in CI. The switches stay
       below 1.94 V. The varactors reach 2.04 V at ss_cold, because vtune at
       1.6 V meets the gate's coupled swing below 0 V, so the row is missed
       and stands on the pending list.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After a short low pulse on en the one-shot is still spent, so the
       filter capacitor charges through Rf alone.
     - serious
     - A switch clears the one-shot's timing capacitor while en is low
       (1.8 pF to a few millivolts within 5 ns).
     - rewake bench (row ``rewake``) and control bench (rows
       ``oneshot_length`` and ``oneshot_rearm``) at every corner, in CI.
   * - L2
     - With no divided clock there was no frame, so the flag was never
       reported.
     - serious
     - The reference domain loads the shifter three reference cycles after
       its own window closes.
     - Icarus test ``tests/rtl/run.tcl`` (clk_div running, held low, starting
       late, any unknown output fails) and the noosc bench (rows
       ``noosc_count`` and ``noosc_flag``) at every corner, in CI.
   * - L3
     - The tank common mode sits below a DC-coupled inverter's trip point, so
       at ff_hot the buffer toggles weakly.
     - serious
     - Each side is AC coupled into an inverter self-biased at its own trip
       point, gated off in power-down. A NAND stage with en follows it, with
       its trip point set above the first stage's bias, so a quiet tank
       leaves lo low instead of mid-rail.
     - buffer bench (duty, swing, bias settling, phase margin of the
       self-bias loop) at every corner, in CI. The plan also asks for a fast,
       hot 1.71 V case. It was run once with plain ngspice on a copy of the
       buffer bench (duty 51.4 %, swing 107 %, phase margin 96 deg) and is
       not in CI. It belongs to the crossing runs on the pending list.
   * - L4
     - The bank's off-state bias returned to the inverted code, so every bank
       drain sat at vdd in power-down and leaked.
     - serious
     - ``bank_off`` is driven only while en is high, so every bank node
       returns to ground in power-down.
     - pd bench, every code and both Vtune ends in one transient, row
       ``powerdown_current`` at ff_hot, in CI.
   * - L5
     - A bench that starts enabled gets no kick, so its start-up rests on
       numerical noise.
     - minor
     - Every transient bench starts in power-down and raises en through
       1 kohm with a 100 ps edge. No bench uses ``.ic`` or ``uic``.
     - ``make timestep`` runs the tune bench at 5 ps and 2.5 ps maximum
       step and compares every point against 0.01 %. Run once, on the
       design before the pgate pull-up change, outside CI: it failed,
       with 0.061 % at code 0 and Vtune 0.8 V (trapezoidal frequency error of
       the 5 ps step). The miss is on the pending list and in the design
       notes.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The buffer's first stage floats near its trip point in power-down and
       draws 100 to 200 uA at ff_hot.
     - serious
     - In power-down the first-stage inputs are clamped to vss behind an open
       footer and the outputs are held low.
     - pd bench measures after 300 ns enabled, every code and both Vtune
       ends, in CI. The buffer bench prints its own ``pd_idd_na``.
   * - B2
     - CI time was budgeted from one run.
     - serious
     - Each code of the tune bench is one transient that steps Vtune, the en
       sequence is its own bench, and the whole-circuit run ends 50 ns after
       the flag bit.
     - ``make cpu`` records the CPU time of every bench at typical. It has
       not been run in full. The design notes give the CPU time of single
       timed ``signoff sim`` runs and of the full runs (1509 s on 8 cores
       for the second).
   * - B3
     - 1.9 mA into a 317 ohm tank cannot give the 0.8 V amplitude floor, and
       the phase-noise budget did not close.
     - serious
     - The tail is 25 times the 100 uA reference, Rb is 1.5 kohm, and the FM
       terms use the Kvco measured at the operating point.
     - pnoise bench reads amplitude and loaded Q from its own runs and prints
       every term at every corner, in CI.
   * - B4
     - The one-shot and the settling did not fit in 300 ns, and ibias alone
       could not charge a large filter capacitor in time.
     - serious
     - Cf is 1.8 pF, the one-shot is 108 ns at typical, and the fast switch
       shorts Rf while it lasts.
     - wake bench prints ``pgate_settle_ns``, ``oneshot_ns`` and
       ``settle_ns`` at every corner, in CI. Row ``pgate_settle`` holds the
       80 ns budget. It is met at tt and ff_hot and missed at ss_cold
       (448 ns), where most of the drift is integration error, so it stands
       on the pending list.
   * - B5
     - Equal bank units cannot give 420 MHz of span with 180 MHz a code.
     - minor
     - Each code must cover 200 MHz, and the peak Kvco budget is 350 MHz/V.
     - tune bench prints ``range_mhz_code0`` to ``3``, the code steps and
       ``kvco_peak_mhz_per_v`` at every corner, in CI.
   * - B6
     - A generated varactor bias and the tail bias reach the carrier as FM
       noise.
     - serious
     - The varactor gates return to vss through Rb. The tail filter is
       Rf = 1 Mohm with Cf. The varactor well bias of R2 is a resistor
       divider with a MIM, and its FM term is printed too.
     - pnoise bench prints ``pushing_mhz_per_ma``, ``fm_tail_dbc``,
       ``fm_well_dbc`` and ``fm_varactor_dbc`` at every corner, in CI.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A first TSPC stage that misses toggles divides by 24. The test-count
       row compares the count with the divided clock on the same transient,
       so it passes, and nothing ran the divider at the top carrier.
     - serious
     - No circuit change was needed. The ratio is now measured.
     - whole bench prints ``divide_ratio_min`` and ``divide_ratio_max``
       (rows ``divide_ratio_low`` and ``divide_ratio_high``, exactly 16), and
       the divider bench drives the buffer and divider at 2.7 GHz and
       3.3 GHz (rows ``divider_top_carrier`` and ``divider_toggle``), at every
       corner, in CI.
   * - R2
     - With source, drain and bulk on vtune, the varactor capacitance first
       falls and then rises with Vtune, so the tuning curve reverses at low
       Vtune. A device run of the first core gave 12.7 fF at 0.2 V, 11.0 fF
       near 0.5 V and 38 fF at 1.6 V.
     - serious
     - The varactor n-well has its own bias, ``vwell``, at 0.75 vdd from a
       divider that is switched off in power-down.
     - tune bench prints ``rising_steps``, the Vtune steps at which the
       frequency rises (row ``tuning_monotonic``, none allowed), at every
       corner, in CI.
   * - R3
     - The counter is clocked by ref in power-down, and its current is not
       in the pd figure because the counter in d_cosim has no supply.
     - serious
     - The control block gates ref with en and test (``ref_gated``), so the
       counter sees no clock in power-down.
     - The control bench prints ``ref_gated_ok`` (1 at every corner in the
       second full run), in CI. The routed counter's
       power-down current needs the logic flow, which is not built yet, and
       stands on the pending list.
