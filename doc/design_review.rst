.. ============================================================================
.. design_review.rst
.. Design review findings and their coverage
.. ============================================================================

=================================
Design review of the ADC column
=================================

1. Findings
===========

The architecture was reviewed before design work by reviewers who had only
the specification and the architecture, and a second reading of the
architecture followed later.
Each finding below gives the failing case, its severity, the fix, and the test
or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator delay was not budgeted in the count windows, and the two
       conversions started from different comparator states, so the delay did
       not cancel and large inputs were forced to full scale.
     - serious
     - A 16-count lead-in before each window, an identical 30-count ramp reset
       before both conversions, and a delay budget of 24 counts at every corner.
     - The conversion bench prints ``delay_counts``, ``n_rst`` and ``n_sig``
       for each input at every corner, under the rows ``conversion_typical``
       and ``conversion``.
   * - R2
     - A PMOS auto-zero switch does not conduct at the auto-zero level (about
       0.57 V at ss_cold), so the input is never zeroed.
     - serious
     - An nfet_01v8 switch with L = 0.5 um and a half-size dummy driven by the
       comparator's own inverted az.
     - The az_loop bench prints ``switch_ron_kohm`` and ``phase_margin_deg``
       at every corner (row ``az_phase_margin``), and the offset bench the
       offset sigma (row ``offset_sigma``).
   * - R3
     - A row select in series between follower and column held the column
       below the follower's range and lost the first 0.1 V of signal.
     - serious
     - The row select sits in the follower's drain. A native nfet_03v3_nvt is
       used there, because a low-threshold select still left the follower in
       triode at ss_cold.
     - The conversion bench prints ``pixel_gain`` over the transfer at every
       corner, held to 0.75 or more by the project's row ``pixel_gain``.
   * - R4
     - A pixel above its reset level left cmp high as the signal window opened
       and read full scale, and a reset conversion with no edge was subtracted
       as if valid.
     - serious
     - Count 0 where cmp is high as a window opens, full scale and overflow
       where no edge comes, and no subtracted code after a reset overflow.
     - The directed Icarus test of column_capture (tests/cases) in both
       windows, and the conversion bench's input stepped 64 codes above its
       reset level, which prints ``above_reset_code`` and
       ``above_reset_early`` (row ``above_reset_flag``).
   * - R5
     - The ramp budgets did not close: 100 Mohm of source resistance bowed the
       ramp by 0.54 LSB, and the trim step plus drift exceeded 0.5 % at
       ff_hot.
     - minor
     - Source resistance above 1 Gohm (15 to 19 Gohm on the schematic, from
       an operating-point sweep of the ramp node run outside CI), the slope budget
       split as 0.3 % trim step and 0.2 % drift, and the ramp load made of
       copies of the column's own capacitors.
     - The ramp_inl and ramp_slope benches at ff_hot, each printing the chosen
       ``trim_code``.
   * - R6
     - The planned benches did not print every figure that the limits name,
       and the noise bench left out the ramp generator.
     - minor
     - Every figure printed; the ramp generator is in the noise bench, whose
       ramp term is printed as ``ramp_noise_uv``.
     - ``signoff run`` on signoff/adc.toml, with the logic rows listed as
       pending until built.
   * - S1
     - Column offsets allowed by the offset row (2 mV at the pixel output, 6.8
       counts) can push the reset crossing out of its 64-count window. With
       the nominal crossing at count 16 a column at -3 sigma is already high
       as the window opens, reads N_rst = 0 unflagged, and a 64-code input
       reads 4 to 5 LSB low.
     - serious
     - The reset crossing is held at least four offset sigmas inside the
       window, and a comparator that is already high as a window opens is
       flagged (``early``).
     - The offset bench prints ``reset_crossing_counts`` for each of 30
       mismatch samples at every corner. The project's row
       ``reset_window_margin`` holds the mean -/+ 3 sigma within counts 6.83
       to 56.17, and the row ``offset_sigma_corners`` holds sigma to 2 mV
       (6.83 counts) at every corner, so four sigmas stay inside the window. column_capture raises ``early`` for both windows,
       checked by the directed test.
   * - S2
     - The planned adc_logic has only data and valid as outputs, so the
       routed block could not drive px_rst, px_tx, az, ramp_rst and ramp_run,
       and a reset overflow reached the user as a plausible code.
     - serious
     - adc_logic carries the five controls and an overflow and early flag
       with each data word, and its logic bench's model responds to the
       controls.
     - rtl/adc_logic.sv carries px_rst, px_tx, az, bs, ramp_rst and
       ramp_run, and each word leaves with its column, overflow and early
       flags and valid. The logic bench (``logic_bench``) raises each
       column's comparator from the model's edge times after the logic's
       own ramp_run edges and checks every word, 120 conversions with both
       windows, early, overflow and a reset overflow among them, and the
       reset test (``logic_reset``) checks every output bit for unknowns.

2. Review of the first whole column
===================================

The first whole column was reviewed after it had landed, by simulations that
its own benches did not make: the other 319 columns as an m copy of the
column, mismatch samples of the ramp's slope, a supply step, power-up and the
corner crossings. Each finding below gives the failing case, its severity,
what was built for it, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The comparators' decisions moved the shared bias lines (vbn by 20 mV,
       vbc by 200 mV), so a flat dark row read 19, -6, 5, 0 and 3 in five
       cycles at tt, and every second reset conversion overflowed at ff_hot.
     - serious
     - The bias block gives the pixel sinks their own decoupled lines
       (vbn_px, vbc_px) and the comparators theirs (vbn_cmp, vbc_cmp). Each
       comparator samples its load bias onto two local MIM units while bs is
       high and holds it through both conversions, and every device that uses
       the load bias (the output stage's tail too) uses the held copy. The
       timing generator drives bs, high while idle and falling 16 counts
       before az. Clamps keep the load in saturation.
     - The conversion bench with the array, two back-to-back cycles, flat and
       contrasting rows at every corner, judged by ``conversion`` and the
       project's row ``array_shift``. The planted fault
       ``bias_sample_closed`` (sample switches tied on) must fail
       ``array_shift``.
   * - R8
     - An undecided comparator's input device sat in triode, so its input
       capacitance fell by 50 to 90 fF at the decision and the ramp ran 5 %
       slower before its row decided than after.
     - serious
     - The first-stage output is clamped on both sides, and the trim search
       and every ramp bench run with the array.
     - ``ramp_inl`` prints ``slope_change_pct`` between an undecided and a
       decided array (reported).
   * - R9
     - The ramp reference passed through a 2-unit NMOS mirror with 4.6 %
       sigma of slope, and devices written with m had no mult, so the trim
       did not cover mismatch.
     - serious
     - The bench current and the ramp reference flow in a 1:1 pair of
       identical 1024 um2 stacks in the bias block. The ramp generator's
       mirror units are W/L 1/16 with B = 129 trim steps, and every device
       with m > 1 carries mult.
     - The project's row ``slope_error_mismatch``: ``ramp_slope`` over 30
       mismatch samples at ss_cold and ff_hot, a trim search in each, every
       sample within -/+0.5 % at both supply and both temperature ends; the
       bench prints the chosen code and the codes left at each end.
   * - R10
     - The conversion bench took its expected code from the slope and the
       column step of the run it judged, so the array's gain error read as
       -0.7 LSB.
     - serious
     - The expected code is the settled pixel-output step read before each
       ramp starts, times C_C/C_R, over the trim search's slope times 10 ns.
     - The pytest test of the expected code, in which a slope 5 % off shows
       as a code error, and the conversion bench.
   * - R11
     - A 1 mV step of the column supply between the decisions moved the code
       by 4.9 LSB, and no figure stated the supply noise the column
       tolerates.
     - serious
     - The array benches feed the array through the same 1 ohm supply as
       the column, and the supply bench measures the sensitivity.
     - ``supply`` prints ``supply_lsb_per_mv`` at every corner (reported);
       the README states it with the tolerated supply noise.
   * - R12
     - The bias block's reference made a third of the noise variance, which
       is row noise, and the noise bench loaded the bias lines with one
       column.
     - minor
     - The noise bench carries the array on the bias lines and splits the
       bias block's share out of the decision spectrum by device.
     - ``noise`` prints ``row_noise_uv`` beside ``pixel_noise_uv``.
   * - R13
     - Benches measured at conditions the column never sees: the offset bench
       at trim code 0, az_loop on ideal currents, pixel_gain during the
       comparator's kick, and no run in the 1024-count window.
     - minor
     - The offset bench runs a trim search and converts at the chosen code,
       az_loop is biased by the bias block in the array, pixel_gain is read
       where the column has settled, and one input near 900 codes converts
       in the 1024-count window.
     - ``offset``, ``az_loop`` and ``conversion`` (``full_range_error_lsb``
       and ``full_range_shift_lsb``, reported).
   * - R14
     - With the array's load the bias lines needed 29 to 42 us after
       power-up, and no wait was stated.
     - minor
     - The comparator lines are driven by follower copies of their
       reference stacks, and the README states the power-up wait.
     - ``startup`` prints ``settle_us`` at every corner. The bias has no loop
       that can rest at zero current, so no row holds it.
   * - R15
     - The 128-count window's stated span, about 85 codes, came from 30
       samples without a late-deciding column; such columns overflow sooner.
     - minor
     - Section 3 of the datasheet and the README narrow it.
     - None; no limit sets it.

3. Review of the revised plan
=============================

The plan as revised for R7 to R14 was read once more by hand. The table
below keeps the four findings that changed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A PMOS cascode can't hold the input device's drain away from the trip,
       so the input capacitance still moved by 7 to 14 fF.
     - serious
     - The first-stage output is clamped on both sides: a low-threshold PMOS
       copy of a shifted reference diode absorbs the excess current above
       the auto-zero level, and a low-threshold twin of the load cascode
       supplies it below. The output stage trips where x passes the
       auto-zero level, between the two clamps' knees.
     - ``ramp_inl`` (``slope_change_pct``) and ``conversion``
       (``array_shift_lsb``).
   * - V2
     - A saturated first stage draws a current that follows its input, and
       a contrasting row's neighbours carry that change to every column
       through the 1 ohm feed.
     - serious
     - None in the circuit beyond the clamps. The array shares the column's
       1 ohm feed in every bench.
     - ``conversion``, with the project's row ``array_shift`` on dark and
       low-light inputs, and ``full_range_shift_lsb`` reported.
   * - V3
     - A decided comparator's input keeps rising and its gate capacitance
       falls, so the ramp's load keeps changing after the decision and a
       0.1 % slope budget can't be met by the comparator.
     - serious
     - The ramp generator's integrating capacitor is about 81 pF, four fifths
       of the ramp's load, so the array's share of the load and its change
       reach the slope at a fifth of their size.
     - ``ramp_inl`` (``inl_lsb`` under the locked row ``ramp_inl``,
       ``slope_change_pct`` reported) and ``full_range_shift_lsb``.
   * - V4
     - A 6-bit trim closes only for about 1 % sigma of ramp mismatch and
       0.13 % of drift.
     - serious
     - See R9. The trim step is 0.5 to 0.8 % and the range +19 % and -20 %
       about code 32.
     - ``ramp_trim`` (locked range rows) and the project's row
       ``slope_error_mismatch``.

4. Departures from the plan
===========================

The benches depart from the plan where a run showed the plan's reading to
be wrong. The table below gives each departure and the run behind it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Departure
     - Reason and run
   * - D1
     - The decision spectrum is taken with bs low, every input and held
       bias on a noiseless inductor, and the bias lines reach the load only
       through the open sampling switches. It is referred to the input by
       the open-loop gain at each frequency, and f_CO is that gain's -3 dB
       point rather than a fitted value.
     - In a conversion the load sees its held bias, not the lines. With
       the inputs of the other columns open, the copy sat at a rail and
       drew 23 mA, and with them held, the flicker corner lies near the
       cut-off, where the three-parameter fit broke down (note 39 of the
       Design notes of the ADC column, from runs of the noise bench at
       every corner on the schematic).
   * - D2
     - The output stage draws its tail unit in both states: an NMOS keeper
       on the held vbn feeds the tail from vdd while the trip device is
       off.
     - A current-limited inverter changes its supply current at the
       decision, and the array's shared feed carried that change into the
       array shift at ss_cold (note 41 of the Design notes of the ADC
       column, from conversion runs on the schematic).
   * - D3
     - The first stage has no C_bw capacitor. The drawn wiring on x (10.8
       fF) limits the noise bandwidth.
     - The plan's 8 fF C_bw assumed 2 fF of wire on x. Drawn as one MIM
       unit with its wire, it gave x 22.7 fF (note 44 of the Design
       notes of the ADC column, from the extraction).
   * - D4
     - The ramp reset before each window is 40 counts.
     - On the extracted comparator at ff_hot a decided column returned to
       the undecided side 29 to 30 counts into a 30-count ramp reset
       (note 45 of the Design notes of the ADC column, from conversion runs
       on the extracted comparator).
   * - D5
     - The comparator delay is not held to the plan's 24 counts. The row
       ``reset_window_margin`` holds what that budget protects: the reset
       crossing, three sigmas of the offset to either side, stays inside
       the 64-count reset window less the 2 mV offset limit at each end.
     - The conversion bench reads 24.2 to 26.3 counts on the extracted
       comparator (sign-off run of commit 0494bba), because its delay
       counts from the input's return to the auto-zero level, and the
       auto-zero release and the ramp reset step sit inside that time.
       The same run put the reset crossing's three-sigma span at 17.7 to
       31.4 counts against the row's 6.83 to 56.17. A shorter delay needs
       a wider first-stage bandwidth, which the noise row pays for.
   * - D6
     - The bias block draws 11.7 uA, not the plan's 3 uA.
     - Each comparator line takes back the charge each bs edge injects
       before bs falls, so its held bias stops climbing (note 61 of the
       Design notes of the ADC column).
   * - D7
     - The first conversion waits 100 us after power-up, not the plan's
       50 us.
     - After a 10 us rise the ramp generator's mirror gate settles within
       0.1 % of slope 92.5 us after the supply at ss_cold (start-up bench,
       commit 53ea0c8).
   * - D8
     - The ramp pre-run is 48 counts, not the plan's 32.
     - With 32 counts the column's noise left dark conversions at ff_hot
       falling back inside the lead-in (note 64 of the Design notes of the
       ADC column).

5. Review of the comparator change for the ramp INL
===================================================

The ramp INL row was missed on the drawn comparator after three recorded
attempts (note 46 of the Design notes of the ADC column). The change that
meets it adds devices to the comparator, so it was reviewed against every
row that the comparator bears on before it was signed off. Each item below
gives the risk, what was read or run, and the check that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Risk of the change
     - Analysis
     - Covered by
   * - C1
     - The input cascode takes headroom from the input device at 1.7 V and
       0 C, where the auto-zero level is lowest.
     - The INL deck at ss_cold on the extracted change put xi at 0.87 V,
       x at 0.57 V at the decision and 0.71 V at the upper clamp, and
       clamp_gate at 0.11 V: the input device has 0.83 V across it and the
       cascode 0.16 V at the clamp and 0.3 V at the decision, both above
       the weak-inversion saturation voltage. The plan allows the cascode
       (its section on the array), beside the clamps that V1 asked for.
     - ``conversion`` (code error and delay at every corner) and ``offset``
       (reset crossing and offset sigma at every corner). In the sign-off
       run of commit 6e1b316 the code error read -0.67 to 0.68 LSB, the
       offset sigma 0.41 to 0.43 mV (0.61 to 0.66 before) and the reset
       crossing's three-sigma span 17.7 to 28.0 counts.
   * - C2
     - The cascode adds a pole at xi inside the auto-zero loop.
     - Estimated from the cascode's transconductance over about 1 fF of
       uncontacted diffusion, the pole sits far above the loop's crossover.
     - ``az_loop`` (row ``az_phase_margin``) in the array and alone: 88.6
       to 90.2 deg in the array in the same run, against 90.2 to 91.3
       before.
   * - C3
     - The cascode's own noise and the first stage's higher output
       resistance change the decision noise.
     - The noise bench at tt read 357.8 uV against 341 uV before (limit
       500). The 350 uV stretch goal is missed at tt as well as ff_hot.
     - ``noise`` (row ``noise``, stretch row reported): 358, 327 and 390
       uV at tt, ss_cold and ff_hot in the same run.
   * - C4
     - The longer output inverter slows the comparator's edge into the
       capture logic and its return after each ramp reset.
     - The conversion bench at ff_hot read 26.1 counts of delay, against
       25.9 to 26.0 before the change.
     - ``conversion`` (``delay_counts``, 24.5 to 26.2 counts in the same
       run), the project's row ``reset_window_margin``, and the array fault
       ``held_bias_on_lines``, still caught.
