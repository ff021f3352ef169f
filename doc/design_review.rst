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
     - Not built yet; the rule stands in the pending list under
       ``adc_logic``.
