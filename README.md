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

## 1. Block diagram

```
            shared by 320 columns                           one column
  iref --> [ bias ] --vbn,vbc-------------------------------+--------------+
              |                                             |              |
              +--iramp--> [ ramp_generator ] --ramp--+      v              v
                          trim0..5 rst run           |  [ pixel_bias ]  [ comparator ]
                                                     |      |            C_C, C_R, az switch,
  fd (bench) --> [ pixel_sf ] --col------------------+------+---- C_C    C_bw, inverter
                                                     +----------- C_R        |
                                                                             out
  clk --> [ timing_generator ] --px_rst px_tx az ramp_rst ramp_run,     [ column_capture ] --> code
                                  count_gray[9:0], windows ---------->   overflow, early, valid
```

## 2. Results

The table below gives the figures of `signoff run signoff/adc.toml`, run by
.ci/run on a clean clone of commit 3c84863 (report in
build/signoff/adc/report.json, per-corner logs beside it). Every
figure comes from the schematic, with junction areas and estimated wire loads;
no block is drawn yet. The noise figure is an estimate from .noise spectra.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code error, inputs of 0, 24 and 64 codes (LSB) | within 2 | 0.38 to 1.10 | 0.36 to 0.51 | 0.15 to 0.30 |
| Random noise at the pixel output, estimate (uV rms) | 500 | 227 | 233 | 262 |
| Column offset sigma, 30 samples (mV) | 2 | 0.31 | 0.31 | 0.29 |
| Trimmed slope error over 1.7 to 1.9 V and 0 to 70 C (%) | within 0.5 | -0.13 to -0.05 | -0.20 to -0.13 | -0.28 to -0.19 |
| Trim code chosen at 27 C and 1.8 V | | 32 | 61 | 5 |
| Untrimmed slope error (%) | printed | -0.13 to -0.05 | -12.7 to -12.6 | +15.1 to +15.2 |
| Trim range up (%) | 15 | 15.31 | 15.31 | 15.32 |
| Trim range down (%) | 15 | 15.81 | 15.81 | 15.81 |
| Ramp INL over 600 mV (LSB) | 0.5 | 0.016 | 0.013 | 0.015 |
| Auto-zero loop phase margin (deg) | 60 | 92.4 | 92.0 | 90.4 |
| Column power (uW) | 15 | 7.40 | | |
| Ramp generator power (uW) | 20 | 4.42 | | |
| Follower gain over the transfer | 0.75 | 0.878 to 0.909 | 0.894 to 0.908 | 0.903 to 0.912 |
| Reset crossing, mean -/+ 3 sigma of 30 samples (counts) | 6.83 to 56.17 | 20.7 to 30.2 | 22.2 to 32.4 | 17.8 to 25.3 |

The locked offset row is judged at tt, and the project's row
offset_sigma_corners holds the same limit at every corner from the same
mismatch samples. Power is judged at tt only. The behavioural model, the logic bench, the logic reset
test, the logic flow and the counter power are not built yet, and their rows
stand in signoff/pending.

## 3. Commands

`make sim` runs the whole column at the typical corner (the conversion bench)
and prints its codes. `make check` is the test command: it runs the Python and
Icarus tests, then `signoff run` whole on each configuration in signoff/, and
prints signoff/pending. `.ci/run` installs what the project uses and runs
`make check`.

## 4. Sign-off

`signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run that ends in
SIGNOFF PASS is signed off. The current run ends in SIGNOFF OPEN, with every
open item listed in signoff/pending.

## 5. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: pixel_sf, pixel_bias, comparator, ramp_generator, bias |
| rtl/ | timing_generator and column_capture, synthesisable SystemVerilog |
| benches/ | ngspice decks and Python command benches, bench models, the d_cosim wrapper |
| kolumn/ | Noise estimator, ramp and conversion measurements, trim search |
| signoff/ | The locked limits, the configuration and the pending list |
| tests/ | pytest tests, the directed capture test and the planted fault |
| doc/ | Design review and design notes |

The tools are ngspice 45 with its Icarus bridge, Icarus Verilog 13, Python 3.11
with NumPy and pytest, and the sky130A kit in $PDK_ROOT.
