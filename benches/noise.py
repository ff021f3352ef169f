# ==============================================================================
# noise.py
# Random noise estimate at the pixel output
# ==============================================================================

"""Two .noise analyses and the estimator.

The auto-zero spectrum is taken at the comparator input with the switch
closed. The decision spectrum is taken at the first-stage output with the
switch open, and is referred to the input by the open-loop gain at each
frequency. Both are taken with bs low, as in a conversion, so the load sees
its held bias and not the lines. Both are stationary analyses, so the result
is an estimate.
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
HOLD_H      = 1e15     # about 6e15 ohm at 1 Hz
DECISION_TOLERANCE = 2e-3
# The decision spectrum is referred to the input where the open-loop gain is
# within a factor of ten of its mid-band value.
GAIN_SPAN   = 10

# blocks of the decision deck whose share of the noise is printed
BLOCKS = {"m.x_cmp": "comparator", "m.x_sf": "follower", "m.x_pb": "pixel_sink",
          "m.x_next": "next_stage", "m.x_bias": "bias", "m.x_ramp": "ramp", "m.x_array": "array"}

# sequence, in counts from auto-zero opening
LEAD_IN      = benchlib.LEAD_IN
CROSSING     = 35       # reset and dark signal crossings, counts into the window
RAMP_RESET   = benchlib.RAMP_RESET
T0_T2_COUNTS = RAMP_RESET + LEAD_IN + 64 + 50 + RAMP_RESET + LEAD_IN + CROSSING
T1_T2_COUNTS = 64 + 50 + RAMP_RESET + LEAD_IN
RAMP_COUNTS  = LEAD_IN + CROSSING


def column(az_high=True, sequence=None, bs_high=True):
    """The column under test with its floating diffusion as the noise input, in the array.

    Without a sequence the ramp is held in reset and az set by .param az_on.
    """
    if sequence is None:
        sequence = ("\n* ramp held in reset, auto-zero from az_on\n"
                    + benchlib.pwl_source("rst", 1, []) + benchlib.pwl_source("run", 0, [])
                    + f".param az_on={1 if az_high else 0}\n"
                    + "V_az_in   az_in  0  {az_on*vdd}\n")
    controls = "".join(benchlib.pwl_source(name, level, []) for name, level in
                       (("px_rst", 1), ("sel", 1), ("bs", int(bs_high))))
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


def holds(inputs):
    """Noiseless inductors that hold open nodes at their closed-switch level at DC.

    Each is open in the band: against the smallest node capacitance the loop
    through it is below 1e-9 at 2 kHz. The copy's holds are its 319 in parallel.
    """
    lines = ["* held load bias of every comparator, sampled while bs was high"]
    if inputs:
        lines[0] += ", and the open inputs at the auto-zero level"
    for name, prefix, henry in (("dut", "x_cmp", HOLD_H), ("array", "x_array.x_cmp", HOLD_H / benchlib.COPIES)):
        for line, held in (("vbn_cmp", "vbn_h"), ("vbc_cmp", "vbc_h")):
            lines.append(f"L_{held}_{name}  {line}  {prefix}.{held}  {henry:g}")
        if inputs:
            lines.append(f"L_vin_{name}  {prefix}.x  {prefix}.vin  {henry:g}")
    return "\n".join(lines) + "\n"


def spectra_deck(env):
    return f"""noise spectra, {env.corner}
.options sparse
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{column(True, bs_high=False)}
{holds(inputs=False)}
.control
op
{benchlib.array_check_op()}
let vin_az = v(x_cmp.vin)
echo value vin_az $&vin_az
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
{column(False, bs_high=False)}
* The decision point of a flat image: every switch open, every first stage
* at its auto-zero level. Left open, the copy's inputs settled at a rail and
* drew 72 uA a column.
{holds(inputs=True)}
.control
op
{benchlib.array_check_op()}
let x_op       = v(x_cmp.x)
let x_array_op = v(x_array.x_cmp.x)
echo value x_op $&x_op
echo value x_array_op $&x_array_op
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
    x_rail, x_trip, i_ramp, vin_az, x_op, x_array_op = spice.require(
        found, ["x_rail", "x_trip", "i_ramp", "vin_az", "x_op", "x_array_op"], "noise")
    for what, level in (("column under test", x_op), ("other columns", x_array_op)):
        if abs(level - vin_az) > DECISION_TOLERANCE:
            raise spice.SimulationError(f"{what}: first stage at {level:.4f} V, not at its decision "
                                        f"point {vin_az:.4f} V")

    # spectra
    freq0, psd0 = noise.read_spectrum(env.folder / "t0.txt")
    freq2, out2 = noise.read_spectrum(env.folder / "t2.txt")
    ac = measure.read_wrdata(env.folder / "ac.txt", columns=4)
    gain  = at_frequency(ac, 1, MID_HZ)
    atten = at_frequency(ac, 3, MID_HZ)
    band0 = (freq0 >= FIT_FROM_HZ) & (freq0 <= FIT_TO_HZ)
    fit_t0 = noise.fit_spectrum(freq0[band0], psd0[band0] ** 2)
    gain2 = np.interp(np.log(freq2), np.log(ac[:, 0]), ac[:, 1])
    fit_t2 = noise.fit_open_loop(freq2, out2 ** 2, gain2, low_hz=FIT_FROM_HZ, mid_hz=MID_HZ,
                                 span=GAIN_SPAN)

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
    spice.print_figure("en_decision_nv", 1e9 * math.sqrt(fit_t2.en2))
    spice.print_figure("fit_error_t0", fit_t0.rms_log_error)
    spice.print_figure("fit_error_t2", fit_t2.rms_log_error)

    # shares of the decision-point noise by block, for the datasheet's budget
    shares = noise.block_fractions(spice.read_ascii_raw(env.folder / "t2_devices.raw"),
                                   list(BLOCKS), FIT_FROM_HZ)
    for path, name in BLOCKS.items():
        spice.print_figure(f"share_{name}_pct", 100.0 * shares[path])


if __name__ == "__main__":
    benchlib.run_bench("noise", main)
