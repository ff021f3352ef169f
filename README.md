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
the capacitance of its output node, and comparator-clocked capture registers. A ramp generator, a bias block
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
          (adc_logic: timing_generator, one column_capture a column, word readout)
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
.ci/run on a clean clone of commit 1f27b51 with an empty HOME (report in
build/signoff/adc/report.json, per-corner logs beside it). The comparator is
simulated from its extracted layout (Magic, wiring capacitance), and the
pixel follower, the pixel sink, the ramp generator and the bias block from
their schematics with junction areas; signoff's table calls every row "on the
schematic" for that reason. The column sits inside its array (the other 319
columns as an m copy sharing the ramp, the bias lines and the 1 ohm supply
feeds). The noise figures are estimates from .noise spectra, and the model
figures come from the behavioural model with its parameters from that run's
block simulations.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, 0, 24 and 64 codes, flat and contrasting rows, two cycles (LSB) | within 2 | -0.67 to 0.97 | -0.53 to 0.68 | 0.06 to 1.04 |
| Array shift, contrasting row less flat row (LSB) | within 0.5 | -0.25 to 0.08 | -0.34 to 0.11 | -0.12 to 0.20 |
| Random noise at the pixel output, estimate (uV rms) | 500 | 341 | 313 | 368 |
| Row noise from the shared blocks, estimate (uV rms) | reported | 60 | 58 | 63 |
| Column offset sigma, 30 samples (mV) | 2 | 0.65 | 0.66 | 0.61 |
| Reset crossing, mean -/+ 3 sigma of 30 samples (counts) | 6.83 to 56.17 | 17.0 to 30.8 | 17.5 to 31.4 | 16.5 to 29.3 |
| Trimmed slope error over 1.7 to 1.9 V and 0 to 70 C (%) | within 0.5 | -0.21 to -0.16 | -0.25 to -0.20 | -0.30 to -0.25 |
| Same, 30 mismatch samples each with its own trim (%) | within 0.5 | | -0.32 to 0.31 | -0.37 to 0.34 |
| Trim range up and down (%) | 15 | 19.2 and 19.9 | 19.2 and 19.9 | 19.2 and 19.9 |
| Ramp INL over 600 mV (LSB) | 0.5 | 0.536 | 0.503 | 0.544 |
| Slope change, decided against undecided array (%) | reported | 0.066 | 0.062 | 0.069 |
| Auto-zero loop phase margin in the array (deg) | 60 | 91.1 | 91.3 | 90.2 |
| Follower gain over the transfer | 0.75 | 0.890 to 0.894 | 0.887 to 0.890 | 0.893 to 0.899 |
| Bias lines and ramp reference settled after power-up (us) | 50 | 31.3 | 33.2 | 31.1 |
| Column power (uW) | 15 | 8.23 | | |
| Ramp generator power (uW) | 20 | 13.1 | | |
| Bias block power, shared (uW) | reported | 8.3 | | |
| Code shift per mV of column supply (LSB/mV) | reported | 4.89 | 4.77 | 4.81 |
| Comparator delay as the bench times it (counts) | reported | 24.9 to 25.0 | 24.2 | 25.9 to 26.0 |
| Full-range input (about 880 codes), error (LSB) | reported | 0.59 to 1.33 | 1.04 to 1.82 | 0.51 to 1.38 |
| Full-range shift, dark row less flat row (LSB) | goal 1 | -0.44 | -0.22 | -0.07 |
| Model less transistor codes, 12 to 500 codes (LSB) | within 1 | -1 to 0 | 0 | -1 to 0 |
| Converter INL over the 1024-count window, model (LSB) | goal 1 | 0.50 | 0.47 | 1.57 |
| Trim law's departure from a straight line through codes 0, 16, 32, 48 and 63 (%) | 0.05 | 0.0005 | 0.0003 | 0.0012 |
| Logic bench mismatches, of 120 conversions | 0 | 0 | | |
| Unknown logic outputs after reset | 0 | 0 | | |

The drawn comparator alone (`signoff run signoff/comparator.toml`, the same
run) passes its drawn checks (the kit's KLayout deck and Magic's full rules
with no error, LVS match, extraction) and its own row, the auto-zero phase
margin with the comparator's lines from a bench model.

One row of the specification is missed on this run, and it stands in
signoff/pending. Ramp INL reads 0.50 to 0.54 LSB: the ramp falls about half
an LSB behind as the whole array decides at its reset level, through the
Miller charge of each comparator's first stage, and a bow of 0.16 LSB comes
from the decided array's input capacitance along the span (design notes 46).
The noise stretch goal of 350 uV is missed at ff_hot (368
uV), and the model's converter INL goal at ff_hot (1.57 LSB), where the
model bench's own ramp record caught the array's decision kick at count 22
as a single sample 2.33 LSB off its line, which the model then carries into
the codes near it. The comparator delay that the
conversion bench prints is timed from the input back at its auto-zero level
before az falls, and the row reset_window_margin holds the reset crossing
that a delay budget would protect (design review D5). The locked offset row
is judged at tt and the project's row offset_sigma_corners at every corner.
Power is judged at tt only. The logic flow and the counter power are not
built yet, and their rows stand in signoff/pending.

The first conversion must start no earlier than 50 us after the supplies and
the reference current are up, which the row power_up_wait holds against the
start-up bench's settling time. The bias has no loop that can rest at zero
current. The single-ended first stage refers its input to the column supply,
so a supply change between the two decisions of a conversion moves the code by
about 4.8 LSB per mV. To keep that share of the code noise under 0.5 LSB rms,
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
dummy sit side by side on vin. x rises from the first-stage tracks over the
input device's left dummy gate rather than over an input gate, which leaves
0.32 fF of wiring between vin and x. A vss track and a vss plate keep the
held bias nodes 0.23 fF in all from y, y_n and out. The GDS is built into
build/layout/ by `make layout` and never committed. The picture below
(doc/plots/comparator_layout.png, drawn from the GDS by layout/plot.py)
shows the strip with its bottom edge down.

![Comparator layout](doc/plots/comparator_layout.png)

## 4. Commands

`make sim` runs the whole column in its array at the typical corner (the
conversion bench) and prints its codes. `make layout` draws the comparator.
`make plots` draws the datasheet's curves (doc/datasheet.rst) from the last
sign-off run's folders, with matplotlib, outside CI. `make check` is the test command: it
runs the Python and Icarus tests, then `signoff run` whole on each
configuration in signoff/, and prints signoff/pending. `.ci/run` installs what
the project uses and runs `make check`. `make crossings` runs the shortest
bench of each block, the offset bench over its mismatch samples and the
conversion bench at the corner crossings outside CI and writes
build/crossings/summary.md; doc/crossings.rst keeps its results.

## 5. Sign-off

`signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run that ends in
SIGNOFF PASS is signed off. In the run of .ci/run on commit ea654c1 (25
minutes on 8 cores, with other work on the machine for part of it), the
tests passed (147), signoff/comparator.toml ended in SIGNOFF PASS and
signoff/adc.toml in SIGNOFF OPEN: what failed is the ramp INL row and the
rows of the logic flow, all on signoff/pending, and the four planted faults
were caught (the trim's top branch at half weight by the trim range, the
held bias wired onto the lines by the array shift at every corner, two Gray
bits swapped by the logic bench, and trim bit 2 at twice its weight by the
project's row on the trim law). Its figures equal those of the run of
1f27b51 in section 2; ea654c1 only reads the bench fixture's phase lengths
from the timing generator instead of typing them in. The commits after
ea654c1 change documents and signoff/pending, and let the model bench run
its block decks through the conversion bench's runner instead of a copy of
it; the model bench at tt (``signoff sim``) read the same figures after that
change, but the verdict of the whole run is not shown for them.

## 6. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: pixel_sf, pixel_bias, comparator, ramp_generator, bias |
| layout/ | The comparator's layout script and the script that draws its picture |
| rtl/ | timing_generator, column_capture and adc_logic (the sequencer, a capture slice for each column and the word readout), synthesisable SystemVerilog |
| benches/ | Python command benches, the array fixture (benchlib.py), bench models (one column of the array, floating diffusion, column line, ramp line, next stage, the comparator's lines when it is judged alone), the d_cosim wrapper and the logic's Icarus testbenches |
| kolumn/ | Noise estimator, ramp and conversion measurements, trim search, behavioural model |
| signoff/ | The locked limits, the configuration and the pending list |
| tests/ | pytest tests, the directed capture test, the logic bench's vectors and the model's test parameters with their generators, and the planted faults |
| doc/ | Datasheet, design review, design notes, the corner crossings, and the plots with the script that draws the curves |

The tools are ngspice 45 with its Icarus bridge, Icarus Verilog 13, Python 3.11
with NumPy 2 and pytest, and the sky130A kit in $PDK_ROOT.
