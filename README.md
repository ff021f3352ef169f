<!-- ==========================================================================
     README.md
     Single-slope ADC column for a capsule-endoscope sensor
     ========================================================================== -->

# kolumn-slope

kolumn-slope is a 10-bit single-slope ADC column for a low-power capsule-endoscope
image sensor on SKY130 (sky130A). It runs from 1.7 to 1.9 V and 0 to 70 C with a
100 MHz counter clock and a 1 uA reference current from the system. Each column
holds a 4T pixel source follower with a cascoded NMOS current sink, an
auto-zeroed single-ended comparator whose first-stage bandwidth is limited by
C_bw, and comparator-clocked capture registers. A ramp generator, a bias block
and the timing generator are shared by 320 columns. The pixel output reaches the
comparator input through C_C and the ramp through C_R (C_C/C_R = 2), so the ramp
span of 600 mV gives 0.293 mV per code at the pixel output. Digital CDS
subtracts the reset conversion from the signal conversion.

The column is designed and judged inside its array. The pixel sinks and the
comparators have separate bias lines, and each comparator samples its load
bias onto two local capacitors while bs is high and holds it through both
conversions, so no decision reaches another column through a bias line. The
first-stage output is clamped on both sides, which keeps the input device and
its load in saturation and the ramp's load steady when the columns decide. The
ramp generator integrates on about 81 pF, four fifths of the ramp's load, and
takes its reference through a matched 1:1 pair of 1024 um2 stacks in the bias
block, so its 6-bit trim covers the process corners and three sigmas of
mismatch.

## 1. Block diagram

```
            shared by 320 columns                              one column
  iref --> [ bias ] --vbn_px,vbc_px--------------------------> [ pixel_bias ]
              |     --vbn_cmp,vbc_cmp--------------------+            |
              +--iramp--> [ ramp_generator ] --ramp--+   |            |
                          trim0..5 rst run           |   v  (held under bs)
  fd (bench) --> [ pixel_sf ] --col------------------+---------------+
                                                     |  C_C       C_R|
                                                     +--||--+--||--ramp
                                                            vin
                                                     [ comparator ] --out--> [ column_capture ] --> code
  clk --> [ timing_generator ] --px_rst px_tx az bs ramp_rst ramp_run, count_gray[9:0], windows -->
```

The sequence is that of the architecture with three changes, made so that
every column rests firmly on the undecided side after the ramp reset at every
corner and mismatch sample, and the reset crossing still falls in the middle of
its window. The ramp pre-run is 32 counts, the lead-in before each window is 32
counts (16 in the plan), and the ramp reset before each window is 40 counts (30
in the plan). A cycle is 498 counts (4.98 us), or 1394 counts with the
1024-count window. bs falls 16 counts before az.

## 2. Results

The table below gives the figures of `signoff run signoff/adc.toml`, run by
.ci/run on a clean clone of commit 9ddf046 (report in
build/signoff/adc/report.json, per-corner logs beside it). Every figure comes
from the schematic with junction areas and estimated wire loads, with the
column inside its array (the other 319 columns as an m copy sharing the
ramp, the bias lines and the 1 ohm supply feeds); no block is drawn yet. The
noise figures are estimates from .noise spectra.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, 0, 24 and 64 codes, flat and contrasting rows, two cycles (LSB) | within 2 | -0.76 to 1.07 | -0.62 to 0.60 | -0.72 to 0.37 |
| Array shift, contrasting row less flat row (LSB) | within 0.5 | -0.34 to -0.14 | -1.04 to -0.23 | -0.07 to -0.03 |
| Random noise at the pixel output, estimate (uV rms) | 500 | 245 | 175 | 294 |
| Row noise from the shared blocks, estimate (uV rms) | reported | 123 | 94 | 138 |
| Column offset sigma, 30 samples (mV) | 2 | 1.14 | 0.92 | 1.26 |
| Reset crossing, mean -/+ 3 sigma of 30 samples (counts) | 6.83 to 56.17 | 20.0 to 43.7 | 21.4 to 40.6 | 20.5 to 46.6 |
| Trimmed slope error over 1.7 to 1.9 V and 0 to 70 C (%) | within 0.5 | -0.17 to -0.13 | -0.20 to -0.16 | -0.27 to -0.22 |
| Same, 30 mismatch samples each with its own trim (%) | within 0.5 | | -0.31 to 0.34 | -0.38 to 0.34 |
| Untrimmed slope error (%) | printed | 1.08 to 1.13 | -10.2 | 14.7 |
| Trim range up and down (%) | 15 | 19.2 and 19.9 | 19.2 and 19.9 | 19.2 and 19.9 |
| Ramp INL over 600 mV (LSB) | 0.5 | 0.33 | 0.25 | 0.43 |
| Slope change, decided against undecided array (%) | reported | 0.074 | 0.071 | 0.076 |
| Auto-zero loop phase margin (deg) | 60 | 92.4 | 94.2 | 90.9 |
| Follower gain over the transfer | 0.75 | 0.890 to 0.894 | 0.887 to 0.890 | 0.892 to 0.899 |
| Bias lines and ramp reference settled after power-up (us) | 50 | 28.3 | 29.5 | 29.2 |
| Column power (uW) | 15 | 8.07 | | |
| Ramp generator power (uW) | 20 | 12.8 | | |
| Bias block power, shared (uW) | reported | 7.8 | | |
| Code shift per mV of column supply (LSB/mV) | reported | 4.76 | 4.51 | 4.64 |
| Full-range input (about 880 codes), error (LSB) | reported | 0.55 to 2.72 | 0.00 to 3.16 | 1.32 to 2.64 |
| Full-range shift, dark row less flat row (LSB) | goal 1 | -0.90 | -1.21 | -0.48 |

The supply bench's run at tt gave no value in that run, because the logic's
first cycle gave no valid code (design notes, note 36). The bench now steps
the supply in the cycle after a warm-up cycle, and its tt figure above comes
from one run of the bench's command on commit e685fad, outside signoff, on a
netlist of the same cells.
The fault check of that run failed only because the planted array fault can't
be judged while the array shift row is open; it now stands in
signoff/pending.

The array shift misses its limit at ss_cold for a 64-code column in a dark
row, after four recorded attempts; the row stands in signoff/pending with its
records. The comparator delay that the conversion bench prints (33 to 37
counts) is timed from the input back at its auto-zero level before az falls,
so it holds the auto-zero release step as well; the reset crossing that the
delay budget protects sits at count 33 to 38 and is held by the row
reset_window_margin. The locked offset row is judged at tt and the project's
row offset_sigma_corners at every corner. Power is judged at tt only. The
behavioural model, the logic bench, the logic reset test, the logic flow and
the counter power are not built yet, and their rows stand in
signoff/pending.

The first conversion must start no earlier than 50 us after the supplies and
the reference current are up, which the row power_up_wait holds against the
start-up bench's settling time. The bias has no loop that can rest at zero
current. The single-ended first stage refers its input to the column supply,
so a supply change between the two decisions of a conversion moves the code by
about 4.5 LSB per mV. To keep that share of the code noise under 0.5 LSB rms,
the column supply's noise between the decisions (about 2 us apart) must stay
below about 0.1 mV rms.

## 3. Layout

The comparator is drawn by layout/comparator.py with klayout.db alone, as a
column strip 20.61 um wide (the column pitch) and 74.20 um tall, 1529.3 um2.
col and ramp enter at the bottom edge and out leaves at the top edge on
metal 2, and vdd, vss, vbn, vbc, az and bs run across the strip on metal 3,
so that columns abut. From the bottom up the strip holds the bias sampling
switches, the two hold capacitors, the input array, the first stage with the
auto-zero switch, the PMOS rows and the load with the output stage. C_C and
C_R are three MIM units in the middle column of a 3 by 5 array (C_C, C_R,
C_C), inside a ring of twelve dummy units tied to vss. The input device has
a shorted dummy gate at each end, and the auto-zero switch and its half-size
dummy sit side by side on vin. A vss track and a vss plate keep the held
bias nodes 0.17 fF in all from y, y_n and out. The GDS is built into
build/layout/ by `make layout` and never committed. The picture below
(doc/plots/comparator_layout.png, drawn from the GDS by layout/plot.py)
shows the strip with its bottom edge down.

![Comparator layout](doc/plots/comparator_layout.png)

## 4. Commands

`make sim` runs the whole column in its array at the typical corner (the
conversion bench) and prints its codes. `make layout` draws the comparator. `make check` is the test command: it
runs the Python and Icarus tests, then `signoff run` whole on each
configuration in signoff/, and prints signoff/pending. `.ci/run` installs what
the project uses and runs `make check`. `make crossings` runs the shortest
bench of each block at the corner crossings outside CI and writes
build/crossings/summary.md; doc/crossings.rst keeps its results.

## 5. Sign-off

`signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run that ends in
SIGNOFF PASS is signed off. The run on commit 9ddf046 ended in SIGNOFF FAIL on
the fault check alone (the array fault can't be judged while the array shift
row is open); that fault now stands in signoff/pending with every other open
item, which makes the expected verdict SIGNOFF OPEN. A whole run of the later
commits was started and stopped unfinished, so that verdict is not yet shown
by a run.

## 6. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: pixel_sf, pixel_bias, comparator, ramp_generator, bias |
| layout/ | The comparator's layout script and the script that draws its picture |
| rtl/ | timing_generator and column_capture, synthesisable SystemVerilog |
| benches/ | Python command benches, the array fixture (benchlib.py), bench models (one column of the array, floating diffusion, column line, ramp line, next stage, the comparator's lines when it is judged alone) and the d_cosim wrapper |
| kolumn/ | Noise estimator, ramp and conversion measurements, trim search |
| signoff/ | The locked limits, the configuration and the pending list |
| tests/ | pytest tests, the directed capture test and the planted faults |
| doc/ | Design review, design notes, the corner crossings and the layout picture |

The tools are ngspice 45 with its Icarus bridge, Icarus Verilog 13, Python 3.11
with NumPy 2 and pytest, and the sky130A kit in $PDK_ROOT.
