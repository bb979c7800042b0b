Design review
=============

The plan was reviewed before design work started, by working concrete cases
through it at the worst corner. A second reading of the plan added three cases
(R1 to R3), a review of the first circuit added D1 to D15, and a review of
the drawn core added E1 to E8 (see the last section).
The tables keep each finding with its severity, the fix now in the design,
and the bench or run that covers it. "In CI" means that the bench runs at tt, ss_cold
and ff_hot in ``signoff run signoff/duftank.toml``, as called by ``make test``,
on the extracted core. Each such bench has run in ``.ci/run`` on a clean clone
of main at the end of this step. Figures quoted here name their run.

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
       row ``terminal_voltage`` at every corner, in CI. Since the tune bench
       also checks each bit node to vss and each bank gate to the body, it
       finds 2.27 to 2.39 V on the off switches, so the fix is not enough
       and the row stands on the pending list (see D11 for the varactors).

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
       (3.7 pF to a few millivolts within 5 ns).
     - rewake bench (row ``rewake``) and control bench (rows
       ``oneshot_length`` and ``oneshot_rearm``) at every corner, in CI.
   * - L2
     - With no divided clock there was no frame, so the flag was never
       reported.
     - serious
     - The reference domain loads the shifter three reference cycles after
       its own window closes.
     - logic bench around the model, once (rows ``logic_bench`` and
       ``logic_reset``: clk_div running, held low, starting and stopping in
       the window, any unknown output fails), and the noosc bench (rows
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
     - The wake bench starts from power-down at every corner and under 20
       mismatch samples, in CI. ``make timestep`` is covered under D9.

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
     - ``make cpu`` records the CPU time of every bench at typical; see D15
       and the CPU table in the design notes.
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
     - Cf is two 30 um MIM units (3.6 pF), the one-shot is 108 ns at
       typical, timed by a copy of the pin current, the fast switch shorts
       Rf while it lasts, and a boost leg carries the charge until an early
       tap of the one-shot (see D4).
     - wake bench prints ``pgate_settle_ns``, ``oneshot_ns`` and
       ``settle_ns`` at every corner, in CI. Row ``pgate_settle`` holds the
       80 ns budget, and rows ``kick_delay`` and ``kick_lead`` hold the
       early tap in the control bench.
   * - B5
     - Equal bank units cannot give 420 MHz of span with 180 MHz a code.
     - minor
     - Each code must cover 200 MHz, and the peak Kvco budget is 350 MHz/V.
     - tune bench prints ``range_mhz_code0`` to ``3``, the code steps and
       ``kvco_peak_mhz_per_v`` at every corner, in CI. Both budgets are
       missed (codes 1 to 3 below 200 MHz at tt, every code at ss_cold, and
       497 MHz/V at the covering code's band edge in the pnoise bench at tt),
       and stand on the pending list.
   * - B6
     - A generated varactor bias and the tail bias reach the carrier as FM
       noise.
     - serious
     - Replaced by D11 to D13: the varactor gates return to a generated
       vgate, and the tail filter is Rf = 6 Mohm with Cf.
     - pnoise bench prints ``pushing_mhz_per_ma``, ``fm_tail_dbc``,
       ``fm_well_dbc``, ``fm_vgate_dbc`` and ``fm_varactor_dbc`` at every
       corner, in CI.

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
     - The varactor n-well has its own bias, ``vwell``, now at 0.945 vdd
       (see D2).
     - tune bench prints ``rising_steps``, the Vtune steps at which the
       frequency rises (row ``tuning_monotonic``, none allowed), at every
       corner, in CI.
   * - R3
     - The counter is clocked by ref in power-down, and its current is not
       in the pd figure because the counter in d_cosim has no supply.
     - serious
     - The control block gates ref with en and test (``ref_gated``), so the
       counter sees no clock in power-down.
     - The control bench prints ``ref_gated_ok`` at every corner, in CI. The
       routed counter's power-down current needs the logic flow, which is
       not built yet, and stands on the pending list.

Review of the first circuit
---------------------------

The first circuit was read as netlists, benches and waveforms, and a fresh
reading of the revised plan followed. D1 to D10 are faults of the first
circuit and its benches, D11 to D15 faults of the revision. "In CI" again means
a bench of ``signoff run`` at tt, ss_cold and ff_hot, now on the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The TSPC stages hold 0.15 um PMOS off with the full supply across
       them, 0.5 uA at ff_hot, and with lo stopped and run high their
       dynamic nodes drift and clock the next stage.
     - serious
     - A low-leakage header (L 0.35 um) cuts the divider's supply unless run
       is high, clk_div is clamped low, and keepers hold the dynamic nodes.
       The first stage is its own cell, whose clock rests low with lo_p.
     - divider bench, rows ``divider_stopped_clock``, ``divider_top_carrier``
       and ``divider_toggle``, and the pd bench, at every corner, in CI.
   * - D2
     - vwell at 0.75 vdd forward-biases the varactor junctions by 0.32 V at
       1.71 V with Vtune at 1.6 V.
     - serious
     - vwell is 0.945 vdd from a low-resistance string (1.616 V at ss_cold).
     - tune bench prints ``forward_bias_v`` at every corner, in CI.
   * - D3
     - Cc was a 37 um MIM, Rb and the well divider used widths the kit's
       generators cannot draw.
     - serious
     - MIM units of at most 30 um (Cc is two 26.2 um units a side) and
       res_high_po only at the kit's widths.
     - LVS of the drawn core, ``signoff run signoff/duftank_core.toml``, in
       CI.
   * - D4
     - The build-up ran after the fast-charge switch opened, and its step on
       the tail drain reached pgate through Cgd, which Rf took microseconds
       to remove.
     - serious
     - A boost leg pulls pgate to the diode's voltage in 20 to 30 ns. It is a
       mirror of the pin current that runs four more diode units at the
       unit's own current density, and it starts only once the pin current
       is seen. An early tap of the one-shot (about 40 ns after en) ends it
       and kicks the tank, so the build-up ends while the switch still holds
       pgate. A half-size dummy takes the switch's channel charge off pgate
       when it opens.
     - wake bench, pgate against the diode node (row ``pgate_settle``), and
       the control bench (rows ``kick_delay`` and ``kick_lead``), at every
       corner, in CI.
   * - D5
     - The detector's margin at the 0.5 V trip was 1.3 sigma of its offset.
     - medium
     - The comparator's inputs drive its outputs directly and only an NMOS
       pair regenerates, so latch mismatch no longer reaches the input.
     - detector bench with 20 mismatch samples (rows
       ``detector_quiet_mismatch`` and ``detector_trip_mismatch``), in CI.
   * - D6
     - Wake-up was judged against a final value that was still moving at
       ss_cold.
     - serious
     - The wake and rewake benches judge every slow node against its DC
       target at the end of the run and fail a run that has not reached it.
     - wake and rewake benches at every corner and under the 20 wake
       samples, in CI. The 3 us run at ss_cold, outside CI, reads wake-up
       46.0 ns against 43.1 ns in CI's run and is recorded in the design
       notes, with a drift of pgate that shrinks with the step.
   * - D7
     - ``pgate_settle`` measured the run length rather than the settling.
     - serious
     - pgate is judged against the diode node. The wake benches ran at a
       3.5 ps maximum step to cut the false drift that the 5 ps step gives
       pgate, and are back at 5 ps for the CPU budget: within the 40 to
       60 ns that they run after the one-shot, the drift moves pgate by
       0.12 to 0.15 mV at ss_cold, against the 1 mV of the steady-state
       check (design notes, "False drift of the tail gate at 5 ps").
     - wake bench at every corner, in CI.
   * - D8
     - The divide-ratio rows counted the buffer's own edges, so a buffer
       dropping every 17th cycle passed.
     - serious
     - Carrier cycles are counted as zero crossings of the differential tank
       voltage, per clk_div period and over the window.
     - whole bench (rows ``divide_ratio_low``, ``divide_ratio_high`` and
       ``count_carrier``) at every corner, in CI, and the case of a buffer
       that drops every 17th cycle in ``tests/post_scripts.test``.
   * - D9
     - The half-timestep check compared raw frequencies, which differ by the
       trapezoidal error alone, and did not cover start-up.
     - medium
     - ``make timestep`` removes the (w h)^2 / 12 error from every frequency
       before it compares two runs, and the tune bench runs at reltol 1e-4. It
       reruns the tune bench at half its
       step and at a tenth of its reltol, and the wake bench at half its
       step, where it compares the wake-up time and the settled
       carrier.
     - ``make timestep`` at tt, outside CI, recorded in the design notes.
       Its first run missed by 0.0122 % against 0.01 % on the steep part of
       the C-V curve, so the tune bench now runs at reltol 1e-4. The second
       run met every comparison (0.0033 % at two steps, 0.0064 % at a tenth
       of the reltol). A third, with the wake bench at 4 ps, failed because
       its 2 ps wake run aborted, and the bench went back to 3.5 ps. The
       fourth, on the 170 ns wake deck, met every comparison again (tune
       0.0032 % and 0.0064 %, wake-up -0.0078 %, carrier +0.0002 %).
   * - D10
     - Phase noise was estimated at one point of one code.
     - medium
     - The pnoise bench maps the small-signal resonance of every code, takes
       the code with the largest margin, and estimates both band edges of
       it, printing the worse.
     - pnoise bench at every corner, in CI.
   * - D11
     - No gate bias that scales with vdd meets both the stress and the range.
     - serious
     - vwell and vgate come from one string, 0.945 vdd and 0.17 vdd. The
       varactor pairs stay at or below 1.89 V and the tuning row holds at
       every corner. The string is a ratio of vdd after all, because a bias
       that tracked the varactor's threshold would fall at ss_cold, where
       the gate-to-well stress is already at its limit.
     - tune bench (rows ``tuning`` and ``terminal_voltage``) at every corner,
       in CI. The ss, 1.89 V, -40 C case was run once with plain ngspice
       before the last resizing of the fixed capacitors (band margin
       55.5 MHz, varactor pairs 1.78 V). On the extracted core the gate's
       coupled swing grew to 0.64 to 0.69 V, and ``terminal_voltage`` is
       missed at tt and ff_hot. It stands on the pending list.
   * - D12
     - vgate cannot be quiet, fast and cheap at once.
     - serious
     - vgate comes from a 200 ohm source, 1.7 nV/rtHz at 1 MHz, for 2.6 mW.
     - pnoise bench prints ``fm_vgate_dbc`` at every corner, in CI.
   * - D13
     - The tail term dominated the phase noise, and the post script counted
       the resistors' noise twice.
     - serious
     - Rf is 6 Mohm on about 5 pF. The pnoise post script takes each node's
       total noise from ``.noise`` and adds nothing to it, and its
       arithmetic has its own test.
     - pnoise bench prints ``fm_tail_dbc`` at every corner, in CI, and
       ``tests/post_scripts.test``.
   * - D14
     - Two equal windows do not prove steady state.
     - medium
     - As D6, against DC targets from an operating point run at the supply
       that the macro saw at the end of the transient.
     - wake and rewake benches, in CI, and ``tests/post_scripts.test``.
   * - D15
     - CI grows past its time with the extracted core.
     - serious
     - The benches simulate Magic's extraction with parallel fingers merged
       back into the schematic's devices, and every run was shortened.
     - ``make cpu`` and the CPU table in the design notes. A clean-clone
       ``.ci/run`` took 32.3 minutes on 8 cores and about 215 core-minutes,
       over both budgets. Shorter runs (detector, whole, noosc, wake, pnoise,
       hd2, power and pd) and the two sign-off configurations side by side
       bring ``make cpu``'s sum to about 161 core-minutes. The clean-clone
       ``.ci/run`` at commit "CPU table from make cpu on the shorter runs,
       time-step record, ci_time off the pending list" passed in 20.6
       minutes on 8 cores. Its runs add up to about 169 run-minutes
       (152.5 for the macro, 16.4 for the core), about 171 core-minutes with
       the tests. The model, the flow and a slower machine took a later
       clean-clone run to 35.4 minutes and about 254 CPU minutes; after the
       cuts of the design note "CI over its time budget on a slower day",
       the clean-clone ``.ci/run`` of 2026-12-26 passed in 21.0 minutes with
       154.6 CPU minutes, and ``make cpu`` sums to about 177 core-minutes.
       On unchanged decks that evening, ``make cpu`` summed to about 223
       and a clean-clone ``.ci/run`` took 37.3 minutes, so the item stands
       on the pending list (``ci_time_budget``).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - vwell and vgate were ratios of vdd from a 200 ohm string, so the LDO's
       noise reached the carrier through them, gate to well passed 1.95 V
       at ff_hot, and the string drew 1.4 mA.
     - serious
     - A 0.14 uA hold string on 30 and 60 pF MIM filters, charged by
       switched strings during the one-shot (design note "Varactor bias on
       a supply string"). vgate does not track the varactor's threshold;
       the note gives the reason.
     - In CI: pnoise (``fm_vgate_dbc``, ``fm_well_dbc``, ``fm_supply_dbc``
       and the row ``fm_supply``, pending), tune (``terminal_voltage``,
       met), wake (vgate and vwell against their DC targets), power and pd.
       Outside CI: ``make crossings`` for the tuning curve (design notes,
       "Crossings"). The datasheet's run D: ``terminal_voltage`` 1.926 V at
       ff_hot, vgate's FM term -135.9 dBc/Hz at tt against -124.3, the phase
       noise -116.7 dBc/Hz at tt (the stretch met), enabled power 7.83 mW,
       ``fm_supply`` -112.0 dBc/Hz at ss_cold.
   * - E2
     - The detector's comparator was clocked with en alone, so ref kicked
       the carrier with test low.
     - serious
     - The comparator's clock NAND takes ``run``; the model's detector
       decides only while run is high and holds a set flag.
     - In CI: hd2 (rows ``spur_32mhz`` and ``spur_64mhz``), detector (row
       ``detector_idle``) and the logic bench's case "flag low while test
       is low". The datasheet's run D: spurs at most -113.0 dBc at 32 MHz and
       -93.3 dBc at 64 MHz, against -67.6 and -69.3 dBc at ff_hot before the
       fix (design note "Detector's comparator ran in normal operation").
   * - E3
     - Four of five n-taps of the varactor well and the switches' substrate
       taps were metal islands.
     - medium
     - Every n-tap strapped to vwell on metal2, every substrate tap to vss
       on a metal4 spine.
     - In CI: DRC and LVS of ``signoff/duftank_core.toml`` and its planted
       LVS fault. Once: pnoise at tt with 330 ohm of estimated well
       resistance (design note "Well and substrate taps without metal").
       The extraction still holds no well resistance.
   * - E4
     - The tuning row never ran at the crossings.
     - serious
     - ``make crossings`` runs the tune bench at ss and ff with both supply
       and temperature ends.
     - Outside CI: ``make crossings`` (design notes, "Crossings"). tuning
       misses at the four hot crossings with the passives high and
       tuning_monotonic at three cold crossings; both stand on the pending
       list.
   * - E5
     - Every bench drove the pin current as an ideal step.
     - medium
     - The datasheet states how fast the pin current must settle and how
       long en must stay low.
     - Outside CI: ``make pinwake`` at tt and ss_cold (design note "Slow
       and late pin currents"). With a 20 ns time constant the wake-up is 58 ns
       at tt and 77 ns at ss_cold; with 40 ns the carrier is still 0.095 % off
       at 400 ns, with 100 ns 0.47 %; a step 200 ns late wakes 40 to 43 ns
       after it.
   * - E6
     - ``tail_headroom`` asks for 0.15 V of Vds, not saturation.
     - medium
     - The wake bench prints the tail's Vds - Vdsat from its own operating
       point; the tail's triode edge at ss_cold is kept as a choice, with
       its pushing (design note "Tail saturation").
     - In CI: wake (``tail_vds_minus_vdsat_v``) and pnoise (the core
       current's share of ``pushing_supply_mhz_per_v``). The datasheet's run D:
       Vds - Vdsat 0.113, 0.013 and 0.240 V at tt, ss_cold and ff_hot.
   * - E7
     - Long runs drifted at the benches' step.
     - medium
     - Not fixed. The drift at 3.5 ps is integration error, but at 1.75 and
       1.25 ps pgate still drifts by +0.36 mV/us, and on the quiet bias vgate
       and vwell drift too; the item stands on the pending list
       (``long_run_drift``).
     - Outside CI: ``make longwake`` at ss_cold and sf, 1.71 V, -40 C, and a
       step study at ss_cold (design note "Long wake runs").
   * - E8
     - Datasheet let en rise during the vdd ramp, omitted ff, -40 C with
       high passives and the wake-up operating point.
     - medium
     - en low until vdd settles, crossing missed, code 2 and Vtune 0.9 V
       named.
     - No run.
