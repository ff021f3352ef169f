# ==============================================================================
# conversion.py
# Whole column converting dark and low-light inputs
# ==============================================================================

"""The trim search at 27 C and 1.8 V for the corner's process, then one
transient of the whole column for each input: every analog block on
transistors, the timing and capture logic in Icarus through d_cosim, kit
buffers between the logic and the switches.
"""

import subprocess

import numpy as np

import benchlib
from benchlib import measure, spice

# inputs, in expected codes; the last steps the pixel above its reset level
INPUTS = {"dark": 0, "low": 24, "light": 64, "above": -64}

COUPLING_RATIO = 2.0          # C_C/C_R, two units against one
CLOCK_START    = 5e-9
START_AT       = 62e-9
CYCLE_ORIGIN   = 65e-9        # first clock edge after start, count 0
TRANSFER_COUNT = 212
TX_DELAY       = 100e-9       # transfer edge after px_tx rises
STOP           = CYCLE_ORIGIN + 452 * measure.COUNT_S
NOMINAL_GAIN   = 0.91         # follower, for sizing the bench's step only
FD_COUPLING    = 0.66         # fd step over tx_step step, bench estimate

LOGIC_OUT = (["px_rst", "px_tx", "az", "ramp_rst", "ramp_run", "convert_reset",
              "convert_signal", "done"]
             + [f"code{bit}" for bit in range(10, -1, -1)]
             + ["overflow", "valid", "early"]
             + [f"n_rst{bit}" for bit in range(9, -1, -1)]
             + [f"n_sig{bit}" for bit in range(9, -1, -1)])
PROBES = ["fd", "col", "ramp_far", "x_cmp.vin", "cmp", "l_az", "l_px_tx",
          "l_convert_reset", "l_convert_signal"]
DIGITAL_READ = ([f"l_code{bit}" for bit in range(11)] + ["l_overflow", "l_valid", "l_early"]
                + [f"l_n_rst{bit}" for bit in range(10)] + [f"l_n_sig{bit}" for bit in range(10)])


def logic_block():
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUT)
    analog  = " ".join(f"l_{name}" for name in LOGIC_OUT)
    return f"""
* logic in Icarus
V_clk     clk_a     0  PULSE(0 {{vdd}} {CLOCK_START} 100p 100p 4.9n 10n)
V_rst_n   rst_n_a   0  PWL(0 0 40n 0 40.1n {{vdd}})
V_start   start_a   0  PWL(0 0 {START_AT} 0 {START_AT + 0.1e-9} {{vdd}} {START_AT + 10e-9} {{vdd}} {START_AT + 10.1e-9} 0)
V_window  window_a  0  0
X_cmp_buf cmp  0  0  vdd_logic  vdd_logic  cmp_buf  sky130_fd_sc_hd__buf_2
A_in      [clk_a rst_n_a start_a window_a cmp_buf] [d_clk d_rst_n d_start d_window d_cmp]  in_bridge
.model in_bridge adc_bridge (in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p)
A_logic   [d_clk d_rst_n d_start d_window d_cmp] [{outputs}]  logic_model
.model logic_model d_cosim (simulation="ivlng" sim_args=["../conversion_logic.vvp"] delay=300p)
A_out     [{outputs}] [{analog}]  out_bridge
.model out_bridge dac_bridge (out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=100p t_fall=100p)

* kit buffers to the switches
X_b_px_rst   l_px_rst    0  0  vdd_logic  vdd_logic  px_rst    sky130_fd_sc_hd__buf_2
X_b_az       l_az        0  0  vdd_logic  vdd_logic  az        sky130_fd_sc_hd__buf_2
X_b_ramp_rst l_ramp_rst  0  0  vdd_logic  vdd_logic  rst       sky130_fd_sc_hd__buf_2
X_b_ramp_run l_ramp_run  0  0  vdd_logic  vdd_logic  run       sky130_fd_sc_hd__buf_2
"""


def waveform_control():
    return f""".save {" ".join(f"v({name})" for name in PROBES + DIGITAL_READ)}
.control
tran 0.2n {STOP:.6g}
wrdata wave.txt {" ".join(f"v({name})" for name in PROBES)}
wrdata digital.txt {" ".join(f"v({name})" for name in DIGITAL_READ)}
.endc"""


def column_deck(env, code, step_codes, control=None):
    """One conversion cycle with a transfer of step_codes expected codes."""
    fd_step = step_codes * measure.SLOPE_TARGET * measure.COUNT_S / COUPLING_RATIO / NOMINAL_GAIN
    tx_step = -fd_step / FD_COUPLING
    t_tx = CYCLE_ORIGIN + TRANSFER_COUNT * measure.COUNT_S + TX_DELAY
    return f"""whole column, {env.corner}, {step_codes} codes
{env.header.read_text()}
{benchlib.models(env)}
.include {env.root}/benches/models/pixel_fd.spice
.include {env.root}/benches/models/column_line.spice
{benchlib.trim_pins(code)}
{benchlib.supplies(["bias", "ramp", "column", "logic"])}
{benchlib.shared_blocks(319)}
* pixel
X_fd      fd  px_rst  tx_step  vdd_column  0  pixel_fd
V_tx      tx_step  0  PWL(0 0 {t_tx:.6g} 0 {t_tx + 2e-9:.6g} {tx_step:.6g})
V_sel     sel_in  0  {{vdd}}
X_b_sel   sel_in  0  0  vdd_logic  vdd_logic  sel  sky130_fd_sc_hd__buf_2
X_sf      fd  sel  col  vdd_column  0  pixel_sf
X_pb      col  vbn  vbc  0  pixel_bias
X_line    col  0  column_line

* comparator
X_cmp     col  ramp_far  az  vbn  vbc  cmp  vdd_column  0  comparator
{logic_block()}
{control or waveform_control()}
.end
"""


def compile_logic(env):
    target = env.folder / "conversion_logic.vvp"
    sources = ["benches/logic/conversion_logic.sv", "rtl/timing_generator.sv", "rtl/column_capture.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "conversion_logic", "-o", str(target), *sources],
                            cwd=env.root, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError("iverilog: " + (result.stderr.strip() or "no output image"))


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------

def columns(path, names):
    rows = measure.read_wrdata(path, columns=2 * len(names))
    time = rows[:, 0]
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def edge(time, wave, level, start=0.0, falling=False):
    if falling:
        return measure.crossing_time(time, -wave, -level, start)
    return measure.crossing_time(time, wave, level, start)


def level_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def digital_word(values, prefix, bits, vdd, signed=False):
    word = sum((1 << bit) for bit in range(bits) if values[f"{prefix}{bit}"][-1] > vdd / 2)
    if signed and word >= 1 << (bits - 1):
        word -= 1 << bits
    return word


def decision(time, cmp, level, start, stop):
    """When the comparator decides in a window: its rising edge, else the window's end."""
    if cmp[np.searchsorted(time, start)] > level:
        return start
    try:
        return min(edge(time, cmp, level, start), stop)
    except measure.MeasureError:
        return stop


def analyse(folder, vdd):
    time, wave = columns(folder / "wave.txt", PROBES)
    _, digital = columns(folder / "digital.txt", DIGITAL_READ)
    half = vdd / 2

    if digital["l_valid"][-1] < half:
        raise spice.SimulationError(f"{folder}: no valid code at the end of the cycle")
    code     = digital_word(digital, "l_code", 11, vdd, signed=True)
    n_rst    = digital_word(digital, "l_n_rst", 10, vdd)
    n_sig    = digital_word(digital, "l_n_sig", 10, vdd)
    overflow = int(digital["l_overflow"][-1] > half)
    early    = int(digital["l_early"][-1] > half)

    # windows and the transfer
    az_fall    = edge(time, wave["l_az"], half, falling=True)
    rst_open   = edge(time, wave["l_convert_reset"], half)
    rst_close  = edge(time, wave["l_convert_reset"], half, rst_open, falling=True)
    sig_open   = edge(time, wave["l_convert_signal"], half)
    sig_close  = edge(time, wave["l_convert_signal"], half, sig_open, falling=True)
    tx_rise    = edge(time, wave["l_px_tx"], half)
    tx_fall    = edge(time, wave["l_px_tx"], half, tx_rise, falling=True)

    # pixel step between the two decisions; the floating diffusion leaks, so
    # the column is read at the instants the comparator decides
    lead_in = 16 * measure.COUNT_S
    decide_rst = decision(time, wave["cmp"], half, rst_open - lead_in, rst_close)
    decide_sig = decision(time, wave["cmp"], half, sig_open - lead_in, sig_close)
    col_step = level_at(time, wave["col"], decide_sig) - level_at(time, wave["col"], decide_rst)
    before, after = tx_rise - 5e-9, tx_fall - 5e-9
    fd_step  = level_at(time, wave["fd"], after) - level_at(time, wave["fd"], before)
    gain_step = level_at(time, wave["col"], after) - level_at(time, wave["col"], before)

    # trimmed slope in the signal window
    ramp = wave["ramp_far"]
    window = (time >= sig_open) & (time <= sig_close)
    slope, _ = np.polyfit(time[window], ramp[window], 1)

    # comparator delay: input back at its auto-zero level to the reset decision
    vin_az = level_at(time, wave["x_cmp.vin"], az_fall - 20e-9)
    t_cross = edge(time, wave["x_cmp.vin"], vin_az, rst_open - 16 * measure.COUNT_S)
    t_trip  = edge(time, wave["cmp"], half, rst_open - 16 * measure.COUNT_S)
    delay = (t_trip - t_cross) / measure.COUNT_S

    return {
        "code": code, "n_rst": n_rst, "n_sig": n_sig, "overflow": overflow, "early": early,
        "col_step": col_step, "fd_step": fd_step, "gain_step": gain_step, "slope": float(slope), "delay": delay,
        "tx": (tx_rise, tx_fall),
    }


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    compile_logic(env)

    runs = {name: spice.start(column_deck(env, code, step), env.folder / name, "column")
            for name, step in INPUTS.items()}
    for job in runs.values():
        spice.finish(job)
    results = {name: analyse(env.folder / name, env.vdd) for name in INPUTS}

    spice.print_figure("trim_code", code)
    for name, step in INPUTS.items():
        result = results[name]
        tx_rise, tx_fall = result["tx"]
        t_tx = CYCLE_ORIGIN + TRANSFER_COUNT * measure.COUNT_S + TX_DELAY
        if not tx_rise < t_tx < tx_fall - 10e-9:
            raise spice.SimulationError(f"{name}: the transfer edge lies outside px_tx")
        expected = measure.expected_code(-result["col_step"], COUPLING_RATIO, result["slope"])
        if name == "above":
            spice.print_figure("above_reset_code", result["code"])
            spice.print_figure("above_reset_early", result["early"])
            spice.print_figure("above_reset_expected", expected)
            continue
        if result["overflow"]:
            raise spice.SimulationError(f"{name}: a window overflowed (n_rst {result['n_rst']}, "
                                        f"n_sig {result['n_sig']})")
        spice.print_figure("code_error_lsb", result["code"] - expected)
        spice.print_figure("code", result["code"])
        spice.print_figure("expected_code", expected)
        spice.print_figure("n_rst", result["n_rst"])
        spice.print_figure("n_sig", result["n_sig"])
        spice.print_figure("early", result["early"])
        spice.print_figure("delay_counts", result["delay"])
        if step:
            spice.print_figure("pixel_gain", result["gain_step"] / result["fd_step"])
    spice.print_figure("slope_v_per_ms", results["light"]["slope"] * 1e-3)


if __name__ == "__main__":
    benchlib.run_bench("conversion", main)
