.. ============================================================================
.. datasheet.rst
.. Datasheet of the single-slope ADC column
.. ============================================================================

=====================================
kolumn-slope ADC column datasheet
=====================================

1. Description
==============

kolumn-slope is a 10-bit single-slope ADC column for a low-power
capsule-endoscope image sensor on SKY130 (sky130A). It runs from 1.7 to 1.9 V
and 0 to 70 C with a 100 MHz counter clock and a 1 uA reference current.
Each column holds a 4T pixel source follower with its cascoded NMOS sink, an
auto-zeroed single-ended comparator and comparator-clocked capture
registers. A trimmed ramp generator, a bias block and the timing generator
are shared by 320 columns. The pixel output reaches the comparator input
through C_C and the ramp through C_R (C_C/C_R = 2), so the 600 mV ramp span
gives 0.293 mV per code at the pixel output. Digital CDS subtracts the reset
conversion from the signal conversion, in a 128-count or a 1024-count
signal window.

The comparator samples its load bias under bs and holds it through both
conversions, its first-stage output is clamped on both sides, and a
low-threshold cascode keeps that output's swing off the input, so a
decision reaches neither the bias lines nor the ramp by more than a
fraction of an LSB. The ramp generator integrates on about 81 pF, four
fifths of the ramp's load, and a 6-bit trim sets its slope at each die.
The curves in this datasheet are drawn by doc/plot_curves.py (``make
plots``) from the run folders of the sign-off run named in section 4, and
the layout picture by layout/plot.py from the built GDS.

.. code-block:: text

            shared by 320 columns                              one column
  iref --> [ bias ] --vbn_px,vbc_px--------------------------> [ pixel_bias ]
              |     --vbn_cmp,vbc_cmp--------------------+            |
              +--iramp--> [ ramp_generator ] --ramp--+   |            |
                          trim0..5 rst run           |   v  (held under bs)
  fd --> [ pixel_sf ] --col--------------------------+---------------+
                                                     |  C_C       C_R|
                                                     +--||--+--||--ramp
                                                            vin
                                                     [ comparator ] --out--> cmp
  clk --> [ adc_logic: timing_generator, column_capture per column, readout ] --> data

2. Pins
=======

The analog blocks are SPICE subcircuits under cells/, and the logic is
synthesisable SystemVerilog under rtl/. Their ports are as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Ports
     - Use
   * - pixel_sf
     - fd sel col vdd vss
     - follower of the floating diffusion onto the column line
   * - pixel_bias
     - col vbn vbc vss
     - cascoded 2 uA sink on the column line
   * - comparator
     - col ramp az bs vbn vbc out vdd vss
     - auto-zeroed comparator with its held load bias
   * - ramp_generator
     - iref trim0..trim5 rst run ramp vdd vss
     - trimmed ramp, shared
   * - bias
     - iref vbn_px vbc_px vbn_cmp vbc_cmp iramp vdd vss
     - bias lines and the ramp reference, shared
   * - adc_logic
     - clk rst_n start window trim_in[5:0] cmp[N-1:0] px_rst px_tx az bs
       ramp_rst ramp_run trim[5:0] data[10:0] overflow early valid column
     - sequencer, one capture slice a column, word readout

A data word is the signed 11-bit code N_sig - N_rst of the column named by
column, read out one word a clock after each conversion. early is set where
a window caught its comparator's decision at count 0, which includes a
comparator already high as the window opened (that window reads 0), and
overflow where no edge came (that window reads its last count). A reset
window that overflows gives code 1023 with overflow.

A pixel must not pull its column line more than the converter's full range
(0.3 V) below its reset level. A saturated pixel that pulls it further
upsets the next row's conversions by many codes, so a pixel with a larger
swing needs a column clamp.

3. Sequence
===========

One conversion cycle runs as follows, in counts of 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Phase
     - Counts
     - Signals
   * - Pixel reset
     - 50
     - px_rst, az, bs and ramp_rst high
   * - Ramp pre-run
     - 48
     - px_rst and ramp_rst low, ramp_run high
   * - Auto-zero settle
     - 20
     - ramp_run low, bs low 16 counts before az, az low 4 counts before the end
   * - Ramp reset
     - 40
     - ramp_rst high
   * - Lead-in
     - 32
     - ramp_run high, counter at 0
   * - Reset conversion
     - 64
     - N_rst captured
   * - Transfer
     - 50
     - ramp_run low, px_tx high, N_rst read at its second count
   * - Ramp reset
     - 40
     - ramp_rst high
   * - Lead-in
     - 32
     - ramp_run high, counter at 0
   * - Signal conversion
     - 128 or 1024
     - N_sig captured
   * - End
     - 10
     - code loaded at its second count, then read out

A cycle is 514 counts (5.14 us), or 1410 counts with the 1024-count window.
The reset decision lands 33 to 43 counts into its window on the 30
samples of section 6, and later on a column that decides late after
auto-zero, so codes above about 85, and fewer on such a column, overflow
the 128-count signal window. The 1024-count window covers the full range.
The first conversion starts no earlier than 100 us after the supplies and
the reference current are up, and is discarded (section 8).

4. Electrical characteristics
=============================

The table below gives every row of the specification with its limit and its
worst figure over the corners tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, passives
high) and ff_hot (1.9 V, 70 C, passives low). Every figure comes from
``signoff run signoff/adc.toml`` on commit c1e7c20, run whole in a working
copy of that commit, except the model rows, which come from the model bench
alone at each corner on commit 8ce7549 (that run's model bench overflowed
the signal window at ss_cold with an input the bench now sets lower).
"Extracted" means the comparator was simulated from its extracted
layout and the other blocks from their schematics, with the column inside
its array; "model" means the behavioural model with its parameters from that
run's block simulations; "Icarus" means the logic alone, and "flow" the
routed logic of 8 columns from the kit's stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 12 18

   * - Row
     - Limit
     - Worst (corner)
     - Source
     - Status
   * - Code error, dark and low light (LSB)
     - within 2
     - 1.08 (ff_hot)
     - extracted
     - met
   * - Random noise at the pixel output (uV rms)
     - 500
     - 390 (ff_hot)
     - extracted, estimate
     - met
   * - Same, stretch goal (uV rms)
     - 350
     - 390 (ff_hot)
     - extracted, estimate
     - missed
   * - Column offset sigma (mV)
     - 2
     - 0.43 (tt, 30 samples)
     - extracted
     - met
   * - Trimmed slope error over supply and temperature (%)
     - within 0.5
     - -0.31 (ff_hot, 0 C, 1.7 V)
     - schematic
     - met
   * - Trim range up and down (%)
     - 15
     - 19.2 and 19.9
     - schematic
     - met
   * - Ramp INL over 600 mV (LSB)
     - 0.5
     - 0.282 (ff_hot)
     - extracted
     - met
   * - Auto-zero phase margin (deg)
     - 60
     - 88.6 (ff_hot)
     - extracted
     - met
   * - Column power (uW)
     - 15
     - 8.28 (tt)
     - extracted
     - met
   * - Ramp generator power (uW)
     - 20
     - 13.1 (tt)
     - schematic
     - met
   * - Counter power, 8 columns at 100 MHz (uW)
     - reported
     - 89 (tt)
     - flow
     - reported
   * - Model less transistor codes (LSB)
     - within 1
     - 1 (tt), -1 (ss_cold)
     - model, extracted
     - met
   * - Converter INL, 1024-count window (LSB)
     - 1, goal
     - 1.02 (ff_hot)
     - model
     - missed
   * - Logic bench mismatches
     - 0
     - 0 of 120 conversions
     - Icarus
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus
     - met
   * - Logic flow: route violations, period, derate
     - 0, 10 ns, 5 %
     - 0, 10 ns, 5 %
     - flow
     - met
   * - Logic flow: setup and hold slack, slow corner (ns)
     - 0
     - 0.151 and 0.532
     - flow
     - met
   * - Logic flow: setup and hold slack, fast corner (ns)
     - 0
     - 1.362 and 0.123
     - flow
     - met

The project's row on the trim law, which the model's slope table assumes
straight between the codes it measures, reads at most 0.0008 % against its
0.05 % bound. The project's own rows from the design review are met on the
same run:
follower gain 0.888 at least, array shift within -0.28 and -0.06 LSB,
trimmed slope error of every mismatch sample within -0.38 and 0.36 %,
offset sigma at most 0.43 mV at every corner, reset crossing mean -/+ 3
sigma within 33.0 and 43.3 counts, power-up settling at most 92.5 us, an
above-reset pixel read as early, and, over 32 back-to-back cycles of a dark
row and a 24-code column from the operating point, the comparator back on
the undecided side at least 21.1 counts before the signal lead-in (row
continuous_return, at least 7) with the held load-cascode bias moving by
13 mV or less. Under the column's own noise, 64 dark conversions on each
of the two of 32 mismatch samples that fall back latest at ff_hot read
none early (row noisy_dark_early) and fall back at least 17.1 counts before
the signal lead-in (row noisy_fall_back, at least 7).

5. Noise
========

The noise bench estimates the random noise at the pixel output from two
.noise spectra, the column's at its operating point and the comparator's at
its decision point, and the comparator's fitted white level, flicker corner
and cut-off. The table below gives its figures from the same run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Pixel noise with digital CDS (uV rms)
     - 358
     - 327
     - 390
   * - Same without digital CDS (uV rms)
     - 543
     - 486
     - 616
   * - Row noise from the shared blocks (uV rms)
     - 60
     - 58
     - 64
   * - Bias block's share of the pixel noise (%)
     - 2.8
     - 3.2
     - 2.7
   * - Ramp noise at the pixel output (uV rms)
     - 3.9
     - 3.6
     - 4.1
   * - Comparator white level at the decision (nV/rtHz)
     - 51
     - 46
     - 57
   * - Comparator flicker corner (kHz)
     - 176
     - 204
     - 145
   * - Comparator cut-off at the decision (MHz)
     - 4.9
     - 4.8
     - 4.5

The bench also splits the decision-point noise power above 2 kHz among the
blocks, which is the budget by source below. The next stage, the ramp
generator and the other 319 columns hold less than 0.01 % each.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Share of the decision-point noise (%)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator
     - 87.6
     - 86.9
     - 88.0
   * - Pixel sink
     - 5.4
     - 5.7
     - 5.2
   * - Pixel follower
     - 4.1
     - 4.2
     - 4.1
   * - Bias block (row noise)
     - 2.8
     - 3.2
     - 2.7

The row noise above adds the bias block's share of the pixel noise to the
ramp's noise, both common to every column of a row.

The same noise moves the comparator's fall back after each ramp reset, which
digital CDS does not remove. The noisy dark bench puts the decision
spectrum's white level and flicker corner, referred to the pixel output, in
series with the comparator input as a seeded source, and converts 64 dark
cycles on each of the two of 32 mismatch samples that fall back latest. The
table below gives its figures, at ff_hot from the sign-off run and at tt and
ss_cold from the bench alone on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Source white level at the pixel output (nV/rtHz)
     - 87
     - 79
     - 99
   * - Source flicker corner (kHz)
     - 176
     - 204
     - 145
   * - Fall back before the signal lead-in without noise, least of 32 (counts)
     - 20.1
     - 20.2
     - 19.3
   * - Same with noise, least of 128 (counts)
     - 18.6
     - 19.1
     - 17.1
   * - Spread of the fall back with noise, rms (counts)
     - 0.56
     - 0.45
     - 0.77
   * - Conversions read early
     - 0 of 128
     - 0 of 128
     - 0 of 128

6. Offset
=========

The offset is the ramp's travel between auto-zero and the column's reset
decision, referred to the pixel output, over 30 mismatch samples, each at
its own trim code. Digital CDS removes it from the code. Its sigma and the
reset crossing it sets are as follows.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset mean and sigma (mV)
     - 6.88 and 0.43
     - 7.26 and 0.41
     - 6.27 and 0.42
   * - Reset crossing mean and sigma (counts)
     - 38.6 and 1.5
     - 39.1 and 1.4
     - 37.4 and 1.5

These figures are those of the 30 samples of that run. Some samples hold
the comparator's output high through auto-zero and decide much later; that
set holds none, so a larger set gives a larger sigma and a wider reset
crossing.

The offset limit of 2 mV is 6.83 counts, so a mean less three sigmas of at
least 6.83 counts, and a mean plus three sigmas of at most 56.17, keep four
limit sigmas inside the 64-count reset window.

7. Trim
=======

The trim adds code units of current to a fixed base, so the slope is linear
in the code. The trim search picks the code nearest the target slope of
58.59 V/ms at 27 C and 1.8 V for the corner's process. The table below gives
the slopes at the ends and the middle of the range, and the chosen code with
the codes left at each end.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Slope at code 0, 32 and 63 (V/ms)
     - 46.0, 57.4, 68.5
     - 41.0, 51.1, 61.0
     - 52.0, 64.9, 77.4
   * - Chosen code, nominal
     - 35
     - 55
     - 16
   * - Codes left below and above, nominal
     - 35 and 28
     - 55 and 8
     - 16 and 47
   * - Chosen codes, 30 mismatch samples
     -
     - 54 to 57
     - 15 to 17
   * - Untrimmed slope error at code 32, own supply and temperature, tt at 0 C (%)
     - -2.0
     - -12.7
     - +10.7

The trim law departs from a straight line by at most 0.0011 % (model
bench), and the trimmed slope stays within -0.31 and -0.17 % over 1.7 to 1.9
V and 0 to 70 C.

The ramp takes several cycles to follow a new trim code, so trim_in is set
before conversions start, and conversions during a change are discarded.

.. image:: plots/trim_law.png

8. Supply and power-up
======================

The first stage refers its input to the column supply, so a supply step
between the two decisions moves the code by 4.78 to 4.88 LSB per mV. To
keep that share of the code noise under 0.5 LSB rms, the column supply's
noise between the decisions (about 2 us apart) must stay below about 0.1 mV
rms. After power-up the bias lines settle within 26.1 us and the ramp
generator's reference within 92.5 us for supplies and reference current
rising in 10 us (a faster rise takes longer), so the first conversion
starts no earlier than 100 us after they are up (start-up bench alone at
each corner on commit 53ea0c8, comparator extracted, other blocks from
their schematics). The first conversion after power-up reads wrong and is
discarded, because every pixel starts at 0 V and its first reset swings the
column lines.

9. Transfer and linearity
=========================

The full-range transfer in the 1024-count window comes from the behavioural
model, with its parameters from the block simulations of the same run. Its
INL at the column, the converter's own input, against the best-fit line is
0.25 LSB at tt, 0.23 at ss_cold and 1.02 at ff_hot, which misses the 1 LSB
goal; at ff_hot it is set by the one count of the ramp's profile that falls
on the array's reset decision (design notes 63 and 65). The model takes the
follower's gain as falling by 2.5 to 3.3 % per volt of floating-diffusion
fall, and it reads within one code of the transistors at 12, 40, 72 and 500
codes at every corner. On transistors, an input of about 880 codes in the
long window reads within 0.01 and 2.36 LSB of its expected code. The conversion bench takes that code from the
column's settled level before each lead-in, so the error includes the
floating diffusion's droop and the column's settling over the window,
about 1.6 LSB by 490 codes (design notes 57).

.. image:: plots/model_transfer.png

The ramp's own deviation from its best-fit line, from the INL bench, is
below. Its first 25 counts sit up to 0.28 LSB high, what is left of the
ramp's lag as the whole array decides at its reset level, and the span
bows by about 0.2 LSB as the decided array's input capacitance falls.

.. image:: plots/ramp_inl.png

10. Layout
==========

The comparator is a column strip 20.61 um wide and 74.20 um tall (1529.3
um2), drawn by layout/comparator.py. col and ramp enter at the bottom edge
and out leaves at the top, and the supplies and bias lines cross on metal 3,
so columns abut. C_C and C_R are three MIM units in a C, R, C column inside a
ring of twelve dummy units. The input fingers and their low-threshold
cascodes share one strip, with shorted dummy gates at its ends. It passes
the kit's KLayout deck and Magic's full rules with no error and matches its
schematic.

.. image:: plots/comparator_layout.png

11. Logic
=========

adc_logic holds the timing generator, one capture slice a column, the
slices' clock gate and the word readout. Its logic bench checked 120
conversions of 8 columns against the model with no mismatch, and its reset
test found no unknown output.

The kit's stock OpenROAD flow (sky130hd, ``make flow``) hardens adc_logic
with 8 columns at a 10 ns clock with a 5 % early and late derate, repaired
at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners. Every
slice is the same, so only the shared count, strobe and gated clock lines
grow with the array's 320 columns. The figures below come from the same
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Core area, 8 columns (um2)
     - 60 360
   * - Route violations
     - 0
   * - Setup and hold slack, slow corner (ns)
     - 0.238 and 0.487
   * - Setup and hold slack, fast corner (ns)
     - 1.386 and 0.179
   * - Logic power over a conversion cycle, tt, 100 MHz (uW)
     - 868
   * - Of it in the clock tree (uW)
     - 521
   * - Of it in the counter: Gray count, its lines and the capture banks (uW)
     - 95

The slices' registers load only on three sequencer strobes a cycle, through
one clock gate for all of them, so the clock tree serves mainly the
sequencer and the readout. A capture bank is read two counts after its
window closes, and a bank that caught count 0 flags its window early, so no
clk register samples the comparator.
