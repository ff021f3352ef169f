# ==============================================================================
# noise.py
# Random noise estimate at the pixel output
# ==============================================================================

"""Two .noise analyses and the estimator.

The auto-zero spectrum is taken at the comparator input with the switch
closed. The decision spectrum is taken at the first-stage output with the
switch open, where the switch's leakage still holds the input at its
auto-zero level in the operating point, and is referred to the input by the
open-loop gain. Both are stationary analyses, so the result is an estimate.
"""

import math

import numpy as np

import benchlib
from benchlib import measure, spice
from kolumn import noise

SENSE_OHM   = 100e3
SENSE_LEVEL = 0.2
MID_HZ      = 10e3
FIT_FROM_HZ = 2e3

# sequence, in counts from auto-zero opening
T0_T2_COUNTS = 30 + 16 + 64 + 50 + 30 + 16 + 24
T1_T2_COUNTS = 64 + 50 + 30 + 16
RAMP_COUNTS  = 16 + 24


def column(az_high):
    held_ramp = ("\n* ramp held in reset\n" + benchlib.logic_drive("rst", 1, 1, 1e-9)
                 + benchlib.logic_drive("run", 0, 0, 1e-9))
    return (benchlib.supplies(["bias", "ramp", "column", "logic"]) + benchlib.shared_blocks(319)
            + held_ramp) + f"""
* auto-zero control
.param az_on={1 if az_high else 0}
V_az_in   az_in  0  {{az_on*vdd}}
X_az_buf  az_in  0  0  vdd_logic  vdd_logic  az  sky130_fd_sc_hd__buf_2

* pixel, floating diffusion held at its reset level
V_fd      fd   0  {{vdd}}  ac 1
V_sel     sel  0  {{vdd}}
X_sf      fd   sel  col  vdd_column  0  pixel_sf
X_pb      col  vbn  vbc  0  pixel_bias
C_line    col  0  300f

* comparator
X_cmp     col  ramp_far  az  vbn  vbc  out  vdd_column  0  comparator
"""


def spectra_deck(env):
    return f"""noise spectra, {env.corner}
.options sparse
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{column(True)}
.control
noise v(x_cmp.vin) V_fd dec 20 1 10G
setplot previous
wrdata t0.txt onoise_spectrum
.endc
.end
"""


def decision_deck(env):
    return f"""decision spectra, {env.corner}
.options sparse
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{column(True)}
* Holds the open input at its auto-zero level in the operating point. Gate
* and junction leakage at the input is near 1e-11 S, so a 10 Gohm path is
* needed and the source is corrected until the input sits at the closed-loop
* level. The resistor is silent and its pole of about 80 Hz lies far below the
* band that is fitted.
.param vin_bias=0.7
V_vin_bias vin_bias  0  {{vin_bias}}
R_vin_bias vin_bias  x_cmp.vin  1e10  noisy=0
.control
op
let vin_az = v(x_cmp.vin)
set vin_az = $&vin_az
set bias = $&vin_az
echo value vin_az $vin_az
alterparam az_on = 0
repeat 8
  alterparam vin_bias = $bias
  reset
  op
  let corrected = $bias + $vin_az - v(x_cmp.vin)
  set bias = $&corrected
end
let vin_op = v(x_cmp.vin)
let x_op   = v(x_cmp.x)
echo value vin_op $&vin_op
echo value x_op $&x_op
ac dec 20 1 10G
let gain = mag(v(x_cmp.x) / v(x_cmp.vin))
let atten = mag(v(x_cmp.vin) / v(col))
wrdata ac.txt gain atten
noise v(x_cmp.x) V_fd dec 20 1 10G
setplot previous
wrdata t2.txt onoise_spectrum
.endc
.end
"""


def trip_deck(env):
    """Auto-zero, ramp reset and one ramp; the first-stage output at the trip."""
    sequence = (benchlib.logic_drive("az", 1, 0, 800e-9)
                + "V_rst_in rst_in 0 PWL(0 {vdd} 300n {vdd} 300.1n 0 820n 0 820.1n {vdd} 1120n {vdd} 1120.1n 0)\n"
                + "X_rst_buf rst_in 0 0 vdd_logic vdd_logic rst sky130_fd_sc_hd__buf_2\n"
                + "V_run_in run_in 0 PWL(0 0 300n 0 300.1n {vdd} 620n {vdd} 620.1n 0 1120n 0 1120.1n {vdd})\n"
                + "X_run_buf run_in 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2\n")
    fixture = column(True)
    start = fixture.index("V_rst_in")
    end = fixture.index("* pixel")
    fixture = fixture[:start] + sequence + fixture[end:]
    return f"""comparator trip, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{fixture}
.save v(x_cmp.x) v(out) v(ramp_far)
.control
tran 1n 2.4u
meas tran x_rail find v(x_cmp.x) at=1.1u
meas tran t_trip when v(out) = {env.vdd / 2!r} rise=1 from=1.12u
meas tran x_trip find v(x_cmp.x) at=t_trip
echo value x_rail $&x_rail
echo value x_trip $&x_trip
echo value t_trip $&t_trip
.endc
.end
"""


def ramp_current_deck(env):
    return f"""ramp current noise, {env.corner}
.options sparse
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{benchlib.supplies(["bias", "ramp", "logic"])}
I_ref     vdd_bias  iref  {benchlib.IREF_A}
X_bias    iref  vbn  vbc  iramp  vdd_bias  0  bias
X_ramp    iramp  trim0 trim1 trim2 trim3 trim4 trim5  rst  run  ramp  vdd_ramp  0  ramp_generator
{benchlib.logic_drive("rst", 0, 0, 1e-9)}{benchlib.logic_drive("run", 1, 1, 1e-9)}
* sense resistor without noise of its own
R_sense   ramp  hold  {SENSE_OHM}  noisy=0
V_hold    hold  0     {SENSE_LEVEL}  ac 1
.control
op
let i_ramp = (v(ramp) - v(hold)) / {SENSE_OHM}
echo value i_ramp $&i_ramp
noise v(ramp, hold) V_hold dec 20 1 10G
setplot previous
wrdata ramp.txt onoise_spectrum
.endc
.end
"""


def at_frequency(rows, column, frequency):
    return float(np.interp(math.log(frequency), np.log(rows[:, 0]), rows[:, column]))


def main():
    env = spice.Environment()
    jobs = {name: spice.start(deck(env), env.folder, name) for name, deck in
            (("t0", spectra_deck), ("t2", decision_deck), ("trip", trip_deck),
             ("ramp", ramp_current_deck))}
    logs = {name: spice.finish(job) for name, job in jobs.items()}
    found = {}
    for log in logs.values():
        found.update(spice.values(log, "value"))
    x_rail, x_trip, i_ramp, vin_az, vin_op = spice.require(
        found, ["x_rail", "x_trip", "i_ramp", "vin_az", "vin_op"], "noise")
    if abs(vin_op - vin_az) > 1e-4:
        raise spice.SimulationError(f"open input at {vin_op:.4f} V, not at its auto-zero level {vin_az:.4f} V")

    # spectra
    freq0, psd0 = noise.read_spectrum(env.folder / "t0.txt")
    freq2, out2 = noise.read_spectrum(env.folder / "t2.txt")
    ac = measure.read_wrdata(env.folder / "ac.txt", columns=4)
    gain  = at_frequency(ac, 1, MID_HZ)
    atten = at_frequency(ac, 3, MID_HZ)
    band0, band2 = freq0 >= FIT_FROM_HZ, freq2 >= FIT_FROM_HZ
    fit_t0 = noise.fit_spectrum(freq0[band0], psd0[band0] ** 2)
    fit_t2 = noise.fit_spectrum(freq2[band2], (out2[band2] / gain) ** 2)

    # ramp term: current noise integrated over the ramp's run to the crossing
    freq_r, vn_r = noise.read_spectrum(env.folder / "ramp.txt")
    capacitance = i_ramp / measure.SLOPE_TARGET
    ramp_v2 = noise.ramp_noise2(freq_r, (vn_r / SENSE_OHM) ** 2, capacitance,
                                RAMP_COUNTS * measure.COUNT_S)
    ramp_pixel2 = 2.0 * ramp_v2 / 4.0

    result = noise.estimate(
        fit_t0, fit_t2, to_pixel=1.0 / atten,
        t_t0_t2=T0_T2_COUNTS * measure.COUNT_S, t_t1_t2=T1_T2_COUNTS * measure.COUNT_S,
        v_th=x_rail - x_trip, k_ramp=measure.SLOPE_TARGET * atten / 2.0, gain=gain,
        ramp_pixel2=ramp_pixel2)

    spice.print_figure("pixel_noise_uv", result.pixel_uv)
    spice.print_figure("pixel_noise_no_dcds_uv", result.pixel_no_dcds_uv)
    spice.print_figure("ramp_noise_uv", 1e6 * math.sqrt(ramp_pixel2))
    spice.print_figure("k_bw", result.k_bw)
    spice.print_figure("slope_factor", result.t0_s / result.tau0_s)
    spice.print_figure("open_loop_gain", gain)
    spice.print_figure("f_co_decision_hz", fit_t2.f_co)
    spice.print_figure("f_cn_decision_hz", fit_t2.f_cn)


if __name__ == "__main__":
    benchlib.run_bench("noise", main)
