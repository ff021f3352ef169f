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
its load in saturation and the ramp's load steady when the columns decide, and
a low-threshold cascode on the input device keeps that output's swing off the
input. The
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
every column is back on the undecided side well before each lead-in at every
corner and mismatch sample, under its own noise too. The ramp pre-run is 48
counts (32 in the plan), the lead-in before each window is 32 counts (16 in
the plan), and the ramp reset before each window is 40 counts (30 in the
plan). A cycle is 514 counts (5.14 us), or 1410 counts with the 1024-count
window. bs falls 16 counts before az. The reset decision lands 33 to 43
counts into its window on the sign-off run's 30 samples, and later on a
column that decides late after auto-zero (kolumn-slope ADC column
datasheet, section 6), so codes above about 85, and fewer on such a column,
overflow the 128-count signal window. The 1024-count window covers the full
range.

## 2. Results

The table below gives the figures of `signoff run signoff/adc.toml` on
commit c1e7c20, run whole in a working copy of that commit (report in
build/signoff/adc/report.json, per-corner logs beside it), except the model
rows, which come from the model bench alone at each corner on commit 8ce7549
(`signoff sim signoff/adc.toml model --corner C`, same netlists), because
that run's model bench overflowed the signal window at ss_cold. The
comparator is simulated from its extracted layout (Magic, wiring
capacitance), and the pixel follower, the pixel sink, the ramp generator and
the bias block from their schematics with junction areas; signoff's table
calls every row "on the schematic" for that reason. The column sits inside
its array (the other 319 columns as an m copy sharing the ramp, the bias
lines and the 1 ohm supply feeds). The noise figures are estimates from
.noise spectra, the model figures come from the behavioural model with its
parameters from that run's block simulations, and the logic figures from
Icarus and from the stock OpenROAD flow of adc_logic with 8 columns.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, 0, 24 and 64 codes, flat and contrasting rows, two cycles, and the last four of 32 back-to-back cycles of 0 and 24 codes (LSB) | within 2 | -0.14 to 0.99 | -0.67 to 0.50 | -0.05 to 1.08 |
| Comparator return before the signal lead-in over those 32 cycles, least (counts) | 7 | 21.8 | 21.8 | 21.1 |
| Noisy dark conversions read early, 64 on each of the two latest of 32 mismatch samples | 0 | 0 | 0 | 0 |
| Comparator return before the signal lead-in in those noisy conversions, least (counts) | 7 | 18.6 | 19.1 | 17.1 |
| Held load-cascode bias over those 32 cycles, first to last (V) | reported | 0.911 to 0.906 | 0.945 to 0.932 | 0.872 to 0.867 |
| Array shift, contrasting row less flat row (LSB) | within 0.5 | -0.18 to -0.13 | -0.28 to -0.07 | -0.09 to -0.06 |
| Random noise at the pixel output, estimate (uV rms) | 500 | 358 | 327 | 390 |
| Row noise from the shared blocks, estimate (uV rms) | reported | 60 | 58 | 64 |
| Column offset sigma, the run's 30 samples (mV) | 2 | 0.43 | 0.41 | 0.42 |
| Reset crossing, mean -/+ 3 sigma of the run's 30 samples (counts) | 6.83 to 56.17 | 34.0 to 43.1 | 34.9 to 43.3 | 33.0 to 41.7 |
| Trimmed slope error over 1.7 to 1.9 V and 0 to 70 C (%) | within 0.5 | -0.22 to -0.17 | -0.26 to -0.21 | -0.31 to -0.26 |
| Same, 30 mismatch samples each with its own trim (%) | within 0.5 | | -0.29 to 0.32 | -0.38 to 0.36 |
| Trim range up and down (%) | 15 | 19.2 and 19.9 | 19.2 and 19.9 | 19.2 and 19.9 |
| Ramp INL over 600 mV (LSB) | 0.5 | 0.279 | 0.254 | 0.282 |
| Slope change, decided against undecided array (%) | reported | 0.061 | 0.058 | 0.063 |
| Auto-zero loop phase margin in the array (deg) | 60 | 89.8 | 90.2 | 88.6 |
| Follower gain over the transfer | 0.75 | 0.890 to 0.894 | 0.888 to 0.891 | 0.892 to 0.897 |
| Bias lines, then ramp generator reference, settled after power-up (us) | 100 | 25.8, 83.0 | 25.8, 92.5 | 26.1, 72.9 |
| Column power (uW) | 15 | 8.28 | | |
| Ramp generator power (uW) | 20 | 13.1 | | |
| Bias block power, shared (uW) | reported | 21.1 | | |
| Code shift per mV of column supply (LSB/mV) | reported | 4.88 | 4.78 | 4.80 |
| Comparator delay as the bench times it (counts) | reported | 25.1 | 24.3 | 26.0 |
| Full-range input (about 880 codes), error with the pixel's droop over the window (LSB) | reported | 0.61 to 2.36 | 0.01 to 0.79 | 0.55 to 1.42 |
| Full-range shift, dark row less flat row (LSB) | goal 1 | -0.63 | -0.41 | -0.47 |
| Model less transistor codes, 12 to 500 codes (LSB) | within 1 | 0 to 1 | -1 to 0 | 0 |
| Converter INL over the 1024-count window, model (LSB) | goal 1 | 0.25 | 0.23 | 1.02 |
| Trim law's departure from a straight line through codes 0, 16, 32, 48 and 63 (%) | 0.05 | 0.0006 | 0.0003 | 0.0008 |
| Logic bench mismatches, of 120 conversions | 0 | 0 | | |
| Unknown logic outputs after reset | 0 | 0 | | |
| Logic flow: route violations, clock period (ns), derate (%) | 0, 10, 5 | 0, 10, 5 | | |
| Logic flow: setup and hold slack, slow and fast corners (ns) | 0 | 0.151 and 0.532, 1.362 and 0.123 | | |
| Counter power at 100 MHz, 8 columns, routed (uW) | reported | 89 | | |

The drawn comparator alone (`signoff run signoff/comparator.toml`, on the
same commit) passes its drawn checks (the kit's KLayout deck and Magic's full rules
with no error, LVS match, extraction) and its own row, the auto-zero phase
margin with the comparator's lines from a bench model.

Every row of the specification is met on this run, with the model rows from
the reruns, and its four planted faults are caught. The conversion bench
also converts a dark row and a 24-code column in 32 back-to-back cycles from
the operating point, judges the last four codes under the code error rows,
and holds the comparator's fall back from each ramp reset at least 7 counts
before the signal lead-in (the project's row continuous_return). The noisy
dark bench holds the same under the column's own noise: it converts a dark
row on 32 mismatch samples, picks the two whose comparator falls back
latest, and converts 64 dark cycles on each with the noise bench's decision
spectrum (white level and flicker corner, referred to the pixel output) as a
seeded source in series with the comparator input. Its rows are judged at
ff_hot, where the fall back is least; the tt and ss_cold figures in the
table come from the same bench run alone on commit c1e7c20 (`signoff sim
signoff/adc.toml noisy_dark --corner C`). The fall back under noise spread
by 0.8 counts rms or less. The model's converter INL misses its 1 LSB goal
at ff_hot (1.02 LSB): the ramp profile's one count at the array's reset
decision samples the decision's kick (design notes 65). The stretch goal of
350 uV of noise is missed at tt and ff_hot (358 and 390 uV): the input
cascode that brought the ramp INL from 0.54 to 0.28 LSB added about 5 %
(design notes 54, design review C3). The
comparator delay that the conversion bench prints is timed from the input
back at its auto-zero level before az falls, and the row
reset_window_margin holds the reset crossing that a delay budget would
protect (design review D5). The locked offset row is judged at tt and the
project's row offset_sigma_corners at every corner. The offset and
reset-crossing figures are those of the 30 samples of that run. Some
samples hold the comparator's output high through auto-zero and decide much
later; that set holds none, so a larger set gives a larger sigma and a wider
reset crossing. Power is judged at tt only. The bias block, the pixel sink
and the ramp generator are not drawn yet, so their locked limits stand in
signoff/pending.

After power-up the bias lines settle within 26.1 us and the ramp generator's
reference within 92.5 us for supplies and reference current rising in 10 us
(a faster rise takes longer), so the first conversion starts no earlier than
100 us after they are up; the row power_up_wait holds that wait against the
start-up bench's settling time. The first conversion after power-up reads
wrong and is discarded, because every pixel starts at 0 V and its first
reset swings the column lines. A pixel must not pull its column line more than the
converter's full range (0.3 V) below its reset level; a saturated pixel that
pulls it further upsets the next row's conversions by many codes, so a
pixel with a larger swing needs a column clamp. The ramp takes several
cycles to follow a new trim code, so trim_in is set before conversions
start, and conversions during a change are discarded. The bias has no loop
that can rest at zero current. The single-ended first stage refers its input
to the column supply, so a supply change between the two decisions of a
conversion moves the code by about 4.8 LSB per mV. To keep that share of the code noise under 0.5 LSB rms,
the column supply's noise between the decisions (about 2 us apart) must stay
below about 0.1 mV rms.

The flow hardens adc_logic with 8 columns (flow/config.mk); every slice is
the same, so only the shared count, strobe and gated clock lines grow with
the array's 320. Its core is 60 360 um2, and the whole logic draws 868 uW at
tt and 100 MHz over a conversion cycle, 521 uW of it in the clock tree that
serves the sequencer and the readout, and 95 uW in the counter (the Gray
count, its lines and the capture banks). The slices' registers are clocked
through one clock gate on three counts of each cycle.

## 3. Layout

The comparator is drawn by layout/comparator.py with klayout.db alone, as a
column strip 20.61 um wide (the column pitch) and 74.20 um tall, 1529.3 um2.
col and ramp enter at the bottom edge and out leaves at the top edge on
metal 2, and vdd, vss, vbn, vbc, az and bs run across the strip on metal 3,
so that columns abut. From the bottom up the strip holds the bias sampling
switches, the two hold capacitors, the input array, the first stage with the
auto-zero switch, the PMOS rows and the load with the output stage. C_C and
C_R are three MIM units in the middle column of a 3 by 5 array (C_C, C_R,
C_C), inside a ring of twelve dummy units tied to vss. The input strip
holds a shorted dummy gate at each end, the two input fingers and, between
them, the two low-threshold cascode gates on their shared drain x, so the
input drains are uncontacted diffusion and x's strap runs between quiet
gates. The auto-zero switch and its half-size dummy sit side by side on
vin. x rises from the first-stage tracks over the input strip's left dummy
gate, and 0.20 fF of wiring is left between vin and x. A vss track and a vss plate keep the
held bias nodes 0.23 fF in all from y, y_n and out. The GDS is built into
build/layout/ by `make layout` and never committed. The picture below
(doc/plots/comparator_layout.png, drawn from the GDS by layout/plot.py)
shows the strip with its bottom edge down.

![Comparator layout](doc/plots/comparator_layout.png)

## 4. Commands

`make sim` draws the comparator if its GDS is not built, then runs the
whole column in its array at the typical corner (the conversion bench) and
prints its codes. `make layout` draws the comparator.
`make flow` runs the kit's stock OpenROAD flow on adc_logic into build/flow
(about 15 minutes), unless its results are fresh for the RTL and flow/.
`make plots` draws the datasheet's curves (doc/datasheet.rst) from the last
sign-off run's folders, with matplotlib, outside CI. `make check` is the test command: it
starts the flow in the background, runs the Python and Icarus tests, then
`signoff run` whole on each configuration in signoff/, and prints
signoff/pending. `.ci/run` installs what
the project uses and runs `make check`. `make crossings` runs the shortest
bench of each block, the offset bench over its mismatch samples and the
conversion bench at the corner crossings outside CI and writes
build/crossings/summary.md; doc/crossings.rst keeps its results.

## 5. Sign-off

`signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run that ends in
SIGNOFF PASS is signed off. In .ci/run on a clean clone of commit f3abdb4,
with an empty HOME, `signoff run signoff/adc.toml` ended in SIGNOFF PASS:
it met every row, with each row's worst figure as in section 2, and caught
the four planted faults of the column (the trim's top branch at half weight
by the trim range, the held bias wired onto the lines by the array shift,
two Gray bits swapped by the logic bench, and trim bit 2 at twice its
weight by the project's row on the trim law). signoff/comparator.toml ended
in SIGNOFF PASS, with the comparator's layout fault caught by LVS. `make
check` starts the flow first, in the background, as the flow is the longest
single run. That .ci/run took 40.1 minutes on 8 cores (the rows 1633 s, the
faults 743 s), over the 30 minutes that the specification aims at: the
noisy dark bench costs about 75 CPU minutes, and the held-bias fault reruns
the conversion bench, whose 32-cycle runs are its longest, at every corner.
`make crossings` was last run on the clone of 6e1b316, where it found every
binding row met at the corner crossings (doc/crossings.rst); it has not
been run since the comparator lines changed.

## 6. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: pixel_sf, pixel_bias, comparator, ramp_generator, bias |
| layout/ | The comparator's layout script and the script that draws its picture |
| rtl/ | timing_generator, column_capture, clock_gate and adc_logic (the sequencer, a capture slice for each column, the slices' clock gate and the word readout), synthesisable SystemVerilog |
| benches/ | Python command benches, the array fixture (benchlib.py), bench models (one column of the array, floating diffusion, column line, ramp line, next stage, the comparator's lines when it is judged alone), the d_cosim wrapper and the logic's Icarus testbenches |
| kolumn/ | Noise estimator, ramp and conversion measurements, trim search, behavioural model |
| signoff/ | The locked limits, the configuration and the pending list |
| flow/ | The stock OpenROAD flow of adc_logic: its settings, constraints and the script that runs it into build/flow |
| tests/ | pytest tests, the directed capture test, the logic bench's vectors and the model's test parameters with their generators, excerpts of the flow's reports, and the planted faults |
| doc/ | Datasheet, design review, design notes, the corner crossings, and the plots with the script that draws the curves |

The tools are ngspice 45 with its Icarus bridge, Icarus Verilog 13, Python 3.11
with NumPy 2 and pytest, Yosys with its slang reader, OpenROAD with the
ORFS flow scripts in $FLOW_HOME, and the sky130A kit in $PDK_ROOT.
