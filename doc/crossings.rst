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
mismatch samples), the bias block's power-up (startup), and the noise bench, which
holds the pixel follower and its sink at their operating point in the array.
The conversion bench, the only one that judges the follower's gain, was not
run at the crossings, because its nine runs take about 50 CPU minutes a
corner.

2. Results
==========

The table below gives the figures of ``make crossings`` on commit e685fad,
from the schematic with the array in place. The offset bench ran its 30
mismatch samples at each crossing that it reached, and the table gives their
span. Every figure that was measured meets its limit (trim range 15 %, phase
margin 60 deg, power-up wait 50 us, noise 500 uV, offset sigma 2 mV, reset
crossing mean -/+ 3 sigma within 6.83 to 56.17 counts). The offset bench
did not run at the passive crossings, because the script takes its header
from the locked corner's nominal run and the offset rows there run mismatch
samples only, so no nominal header was made; those cells say "not run".
"failed" is explained below. The offset rows at the other three crossings
were met: sigma 0.93, 1.31 and 1.32 mV, and mean -/+ 3 sigma of the reset
crossing 24.2 to 43.7, 20.1 to 47.1 and 16.2 to 43.4 counts.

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
     - 93.7
     - 91
     - 91.4
     - 92.4
     - 92.8
   * - Power-up settling (us)
     - 30.6
     - 27.8
     - 26.5
     - 27.8
     - 29.8
   * - Reset crossing, 30 samples (counts)
     - 25.9 to 37.7
     - 23.8 to 39.4
     - 20.7 to 35.9
     - not run
     - not run
   * - Offset, 30 samples (mV)
     - 7.48 to 10.9
     - 6.62 to 11.1
     - 5.61 to 9.95
     - not run
     - not run
   * - Pixel noise, estimate (uV rms)
     - 257
     - 277
     - failed
     - 225
     - 273
   * - Row noise, estimate (uV rms)
     - 131
     - 135
     - failed
     - 118
     - 129

3. Findings
===========

No block stopped working or missed a row at a crossing that was measured.
At ff, 1.9 V and 0 C the noise bench of commit e685fad stopped: its secant
search for the decision point left the first stage 12 mV from the auto-zero
level, against the 2 mV the bench accepts.

The noise bench now holds the decision point with noiseless inductors and
needs no search. Run on the schematic before the comparator was drawn (a
working tree, not a commit), it read 528 uV at ff, 1.9 V and 0 C, over the
500 uV limit, with a decision gain of 11. On commit 0494bba, with the
extracted comparator, the same ``signoff sim`` run (``--at vdd=1.9 --at
temp=0``) read 304 uV of pixel noise and 58 uV of row noise, within the
limit. The other benches and crossings were not run again on the drawn
comparator, so the table above is of the schematic of commit e685fad.
