.. ============================================================================
.. crossings.rst
.. Shortest benches at the corner crossings
.. ============================================================================

=======================================
Corner crossings of the ADC column
=======================================

1. Runs
=======

The locked corners pair slow transistors with a low supply, cold and high
passives, and fast transistors with a high supply, hot and low passives.
``make crossings`` runs the shortest bench of each block once more at the
crossings that the specification's ranges allow, outside CI and without
changing the locked corners. The supply and temperature crossings are
``signoff sim`` runs of a locked corner with ``--at``. The passive crossings
keep a locked corner's process, supply and temperature and swap its resistor
and capacitor models in the header of a run that ``signoff sim`` has just
made, then run the bench's command on that header, so no row is judged there
and the figures below are compared with the limits by reading them.

The crossings are named as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 40

   * - Name
     - Process, supply, temperature, passives
   * - ss_1v7_70c
     - ss, 1.7 V, 70 C, resistors and capacitors high
   * - ff_1v7_70c
     - ff, 1.7 V, 70 C, resistors and capacitors low
   * - ff_1v9_0c
     - ff, 1.9 V, 0 C, resistors and capacitors low
   * - ss_fast_passives
     - ss, 1.7 V, 0 C, resistors and capacitors low
   * - ff_slow_passives
     - ff, 1.9 V, 70 C, resistors and capacitors high

The benches were the ramp generator's trim range (ramp_trim), the comparator's
auto-zero loop (az_loop) and offset with its reset crossing (offset, 30
mismatch samples), the bias block's power-up (startup), the noise bench,
which holds the pixel follower and its sink at their operating point in the
array, and the conversion bench, which alone judges the follower's gain and
the array shift. At the passive crossings the offset bench runs each of the
30 mismatch samples of the locked corner with the swapped models.

2. Results
==========

The table below gives the figures of ``make crossings`` on the clean clone
of commit 6e1b316 that its sign-off run used (the comparator extracted from
its layout, with its input cascode, the other blocks from their schematics,
the array in place). Every figure that was measured meets its limit (trim
range 15 %, phase margin 60 deg, power-up wait 50 us as then stated, noise
500 uV, offset sigma 2 mV, reset crossing mean -/+ 3 sigma within 6.83 to
56.17 counts, code error 2 LSB, array shift 0.5 LSB, follower gain 0.75).
The noise stretch goal of 350 uV is missed at every crossing but ff_1v9_0c.
The start-up bench of that commit read the ramp current, not the ramp
generator's own reference, at the middle trim code, so its settling figures
leave out the slower reference (section 8 of the kolumn-slope ADC column
datasheet).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - ss_1v7_70c
     - ff_1v7_70c
     - ff_1v9_0c
     - ss_fast_passives
     - ff_slow_passives
   * - Trim range up (%)
     - 19.2
     - 19.2
     - 19.2
     - 19.2
     - 19.2
   * - Trim range down (%)
     - 19.9
     - 19.9
     - 19.9
     - 19.9
     - 19.9
   * - Auto-zero phase margin (deg)
     - 89.6
     - 88.5
     - 89.5
     - 88.0
     - 90.8
   * - Power-up settling of the bias lines and ramp current (us)
     - 33.9
     - 31.0
     - 29.3
     - 31.5
     - 33.2
   * - Offset sigma, 30 samples (mV)
     - 0.47
     - 0.43
     - 0.39
     - 0.48
     - 0.36
   * - Reset crossing, mean -/+ 3 sigma (counts)
     - 20.3 to 29.8
     - 18.5 to 27.5
     - 16.9 to 25.1
     - 20.2 to 30.1
     - 17.7 to 25.1
   * - Pixel noise, estimate (uV rms)
     - 393
     - 391
     - 329
     - 352
     - 358
   * - Row noise, estimate (uV rms)
     - 64
     - 64
     - 58
     - 59
     - 63
   * - Code error, 0, 24 and 64 codes (LSB)
     - -0.49 to 0.38
     - -0.67 to 0.62
     - -0.89 to 0.55
     - -0.76 to 0.16
     - 0.29 to 0.92
   * - Array shift (LSB)
     - -0.28 to -0.19
     - -0.19 to -0.16
     - -0.14 to -0.06
     - -0.20 to -0.02
     - -0.23 to -0.09
   * - Follower gain
     - 0.885 to 0.889
     - 0.887 to 0.893
     - 0.895 to 0.901
     - 0.888 to 0.891
     - 0.892 to 0.896
   * - Comparator delay as the bench times it (counts)
     - 28.1
     - 26.3 to 26.4
     - 22.7 to 22.8
     - 26.4
     - 24.1

3. Findings
===========

No block stopped working or missed a binding row at a crossing. The widest
code error, -0.89 LSB, comes at ff, 1.9 V and 0 C, and the longest
comparator delay, 28.1 counts, at ss, 1.7 V and 70 C, where the reset
crossing's three-sigma span still ends 26 counts inside its bound. Before
the input cascode (commits ba9bb36 and c0e3bb3) the same crossings read a
code error of up to 1.55 LSB and offset sigmas of 0.55 to 0.77 mV.

An earlier run of the noise bench, on the schematic of commit e685fad,
stopped at ff, 1.9 V and 0 C, because its secant search for the decision
point left the first stage 12 mV from the auto-zero level. The bench now
holds the decision point with noiseless inductors and needs no search.
