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
# Far above the first stage's cut-off the output holds noise that the stage
# does not amplify, and at ss_cold it bent the closed-loop spectrum off the
# fitted shape, so the fit stops at 1 GHz, forty times the highest cut-off.
FIT_TO_HZ   = 1e9

# sequence, in counts from auto-zero opening
LEAD_IN      = benchlib.LEAD_IN
CROSSING     = 35       # reset and dark signal crossings, counts into the window
T0_T2_COUNTS = 30 + LEAD_IN + 64 + 50 + 30 + LEAD_IN + CROSSING
T1_T2_COUNTS = 64 + 50 + 30 + LEAD_IN
RAMP_COUNTS  = LEAD_IN + CROSSING


def column(az_high=True, sequence=None):
    """The column under test with its floating diffusion as the noise input, in the array.

    Without a sequence the ramp is held in reset and az set by .param az_on.
    """
    if sequence is None:
        sequence = ("\n* ramp held in reset, auto-zero from az_on\n"
                    + benchlib.pwl_source("rst", 1, []) + benchlib.pwl_source("run", 0, [])
                    + f".param az_on={1 if az_high else 0}\n"
                    + "V_az_in   az_in  0  {az_on*vdd}\n")
    controls = "".join(benchlib.pwl_source(name, level, []) for name, level in
                       (("px_rst", 1), ("sel", 1), ("bs", 1)))
    return (benchlib.supplies(["bias", "ramp", "column", "logic"]) + benchlib.shared_blocks()
            + sequence) + f"""
* controls, the array's pixels in reset
{controls}{benchlib.control_drivers()}
V_tx_array  tx_array  0  0
{benchlib.array_copy()}
* column under test, floating diffusion held at its reset level
V_meter_dut    vdd_column  vdd_dut        0
V_meter_dutl   vdd_logic   vdd_dut_logic  0
V_fd      fd   0  {{vdd}}  ac 1
X_sf      fd   sel  col  vdd_dut  0  pixel_sf
X_pb      col  vbn_px  vbc_px  0  pixel_bias
X_line    col  0  column_line
X_cmp     col  ramp_far  az  bs  vbn_cmp  vbc_cmp  out  vdd_dut  0  comparator
X_next    out  cmp  vdd_dut_logic  0  next_stage
"""


def spectra_deck(env):
    return f"""noise spectra, {env.corner}
.options sparse
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{column(True)}
.control
op
{benchlib.array_check_op()}
noise v(x_cmp.vin) V_fd dec 20 1 10G 1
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
* Holds the open input at its decision point in the operating point: the
* first-stage output at the auto-zero level, where the output stage trips.
* Gate and junction leakage at the input is near 1e-11 S, so a 10 Gohm path
* is needed, and its source is found by a secant search on the output. The
* resistor is silent and its pole of about 80 Hz lies far below the band
* that is fitted.
.param vin_bias=0.7
V_vin_bias vin_bias  0  {{vin_bias}}
R_vin_bias vin_bias  x_cmp.vin  1e10  noisy=0
.control
op
{benchlib.array_check_op()}
let vin_az = v(x_cmp.vin)
echo value vin_az $&vin_az
set target = "$&vin_az"
alterparam az_on = 0
set bias_a = "$&vin_az"
alterparam vin_bias = $bias_a
reset
op
set x_a = "$&v(x_cmp.x)"
let bias_b = $bias_a - 1e-4
set bias_b = "$&bias_b"
repeat 12
  alterparam vin_bias = $bias_b
  reset
  op
  set x_b = "$&v(x_cmp.x)"
  let step = ($bias_b - $bias_a) / ($x_b - $x_a + 1e-12)
  let next = $bias_b + ($target - $x_b) * step
  set bias_a = $bias_b
  set x_a = $x_b
  set bias_b = "$&next"
end
alterparam vin_bias = $bias_b
reset
op
let vin_op = v(x_cmp.vin)
let x_op   = v(x_cmp.x)
echo value vin_op $&vin_op
echo value x_op $&x_op
ac dec 20 1 10G
let gain = mag(v(x_cmp.x) / v(x_cmp.vin))
let atten = mag(v(x_cmp.vin) / v(col))
wrdata ac.txt gain atten
noise v(x_cmp.x) V_fd dec 20 1 10G 1
setplot previous
wrdata t2.txt onoise_spectrum
set filetype=ascii
write t2_devices.raw
.endc
.end
"""


def trip_deck(env):
    """Auto-zero, ramp reset and one ramp; the first-stage output at the trip."""
    sequence = ("\n* auto-zero, ramp reset and one ramp\n"
                + benchlib.pwl_source("az", 1, [(800e-9, 0)])
                + benchlib.pwl_source("rst", 1, [(300e-9, 0), (820e-9, 1), (1120e-9, 0)])
                + benchlib.pwl_source("run", 0, [(300e-9, 1), (620e-9, 0), (1120e-9, 1)]))
    fixture = column(sequence=sequence)
    return f"""comparator trip, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{fixture}
.save v(x_cmp.x) v(out) v(ramp_far) {benchlib.ARRAY_SAVES}
.control
tran 1n 2.4u
{benchlib.array_check_tran(700e-9, 780e-9)}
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
X_bias    iref  vbn_px  vbc_px  vbn_cmp  vbc_cmp  iramp  vdd_bias  0  bias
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
    for name in ("t0", "t2", "trip"):
        benchlib.check_array(logs[name], name, benchlib.mismatch_on(env))
    found = {}
    for log in logs.values():
        found.update(spice.values(log, "value"))
    x_rail, x_trip, i_ramp, vin_az, vin_op, x_op = spice.require(
        found, ["x_rail", "x_trip", "i_ramp", "vin_az", "vin_op", "x_op"], "noise")
    if abs(x_op - vin_az) > 2e-3:
        raise spice.SimulationError(f"first stage at {x_op:.4f} V, not at its decision point {vin_az:.4f} V")

    # spectra
    freq0, psd0 = noise.read_spectrum(env.folder / "t0.txt")
    freq2, out2 = noise.read_spectrum(env.folder / "t2.txt")
    ac = measure.read_wrdata(env.folder / "ac.txt", columns=4)
    gain  = at_frequency(ac, 1, MID_HZ)
    atten = at_frequency(ac, 3, MID_HZ)
    band0 = (freq0 >= FIT_FROM_HZ) & (freq0 <= FIT_TO_HZ)
    band2 = (freq2 >= FIT_FROM_HZ) & (freq2 <= FIT_TO_HZ)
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

    # row noise: the bias block's share of the decision spectrum, and the ramp
    bias_share = noise.shared_fraction(spice.read_ascii_raw(env.folder / "t2_devices.raw"),
                                       "x_bias", FIT_FROM_HZ)
    own2 = (result.pixel_uv * 1e-6) ** 2 - ramp_pixel2
    row_uv = 1e6 * math.sqrt(bias_share * max(own2, 0.0) + ramp_pixel2)

    spice.print_figure("pixel_noise_uv", result.pixel_uv)
    spice.print_figure("row_noise_uv", row_uv)
    spice.print_figure("bias_share_pct", 100.0 * bias_share)
    spice.print_figure("pixel_noise_no_dcds_uv", result.pixel_no_dcds_uv)
    spice.print_figure("ramp_noise_uv", 1e6 * math.sqrt(ramp_pixel2))
    spice.print_figure("k_bw", result.k_bw)
    spice.print_figure("slope_factor", result.t0_s / result.tau0_s)
    spice.print_figure("open_loop_gain", gain)
    spice.print_figure("f_co_decision_hz", fit_t2.f_co)
    spice.print_figure("f_cn_decision_hz", fit_t2.f_cn)


if __name__ == "__main__":
    benchlib.run_bench("noise", main)
