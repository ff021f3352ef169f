# ==============================================================================
# conversion.py
# Whole column converting inside the array
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import benchlib
from benchlib import measure, spice

ROOT           = Path(__file__).resolve().parent.parent
COUPLING_RATIO = 2.0                # C_C/C_R, two units against one
CYCLES         = 2
# The first cycle starts from the operating point rather than from a previous
# conversion, so it is a warm-up in the short window, and the judged cycles
# are the ones after it.
WARM_UP        = 1
# The clock is a digital oscillator, so that its edges are events and not
# analog breakpoints, each of which cut the step to picoseconds. The step may
# then grow to MAX_STEP: 3 ns steps moved a dark code's edge by 0.007 LSB
# against 1 ns steps at tt.
PRINT_STEP     = 1e-9
MAX_STEP       = 3e-9
# d_cosim dates an output that Icarus made inside a step longer than its
# delay before that step, and ngspice then goes back to a time that Icarus has
# passed. An output delay longer than MAX_STEP keeps every output ahead of its
# step. Every control and word leaves the same 3.5 ns after its clock edge, so
# both windows and the digital CDS keep their counts; the dark edge moved by
# 0.003 LSB against a 300 ps delay at tt.
LOGIC_DELAY    = 3.5e-9
PARALLEL       = None               # every run at once
CLOCK_EDGE     = 5.05e-9            # first rising clock edge
START_AT       = 62e-9
CYCLE_ORIGIN   = 65e-9              # first clock edge after start, count 0
POWER_UP       = 70e-9
IMAGE          = "conversion_logic.vvp"

# sequence, in counts from the start of a cycle, from the timing generator's own parameters
TIMING = {name: int(value) for name, value in re.findall(
    r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", (ROOT / "rtl/timing_generator.sv").read_text())}
LEAD_IN        = TIMING["LEAD_IN"]
RESET_OPEN     = (TIMING["PIXEL_RESET"] + TIMING["RAMP_PRERUN"] + TIMING["AZ_SETTLE"]
                  + TIMING["RAMP_RESET"] + LEAD_IN)
TRANSFER_COUNT = RESET_OPEN + TIMING["RESET_WINDOW"]
SIGNAL_OPEN    = TRANSFER_COUNT + TIMING["TRANSFER"] + TIMING["RAMP_RESET"] + LEAD_IN
SIGNAL_CLOSE   = {0: SIGNAL_OPEN + TIMING["SIGNAL_SHORT"], 1: SIGNAL_OPEN + TIMING["SIGNAL_LONG"]}
CYCLE_COUNTS   = {window: close + TIMING["END_OF_CYCLE"] for window, close in SIGNAL_CLOSE.items()}
TX_DELAY       = 10                 # transfer edge after px_tx rises
TX_RETURN      = 10                 # transfer drive restored inside the next pixel reset
CODE_READ      = 3                  # counts after the signal window closes
SETTLE_READ    = 0.5                # counts before a lead-in starts
QUIET          = (300e-9, 500e-9)   # first pixel reset, every column alike

# Transfer drive per code, for sizing the steps only. Steps are sized on the
# trimmed slope, so that 900 codes fit the long window where the trim falls short.
NOMINAL_GAIN   = 0.88
FD_COUPLING    = 0.69

# runs: (column under test, rest of the row) in codes, and the window
RUNS = {
    "dark_flat":        (0,    0,   0),
    "dark_in_light":    (0,    64,  0),
    "low_flat":         (24,   24,  0),
    "low_in_dark":      (24,   0,   0),
    "light_flat":       (64,   64,  0),
    "light_in_dark":    (64,   0,   0),
    "above_reset":      (-64,  -64, 0),
    "full_flat":        (900,  900, 1),
    "full_in_dark":     (900,  0,   1),
    "dark_continuous":  (0,    0,   0),
    "low_continuous":   (24,   0,   0),
}
# The judged inputs run two back-to-back cycles. The full-range pair and the
# above-reset case are reported or flag-checked, and one cycle each after the
# warm-up keeps the bench inside CI's time. A full-range warm-up converts a
# dark row, so that it stays inside the short window.
SINGLE = ("above_reset", "full_flat", "full_in_dark")
JUDGED = {0: ("dark_flat", "dark_in_light"),
          24: ("low_flat", "low_in_dark"),
          64: ("light_flat", "light_in_dark")}
FULL = ("full_flat", "full_in_dark")
# A camera converts row after row, and the held load bias takes about 25
# cycles to reach its level in continuous conversion. These runs convert from
# the operating point without a warm-up, and their last cycles are judged.
CONTINUOUS        = ("dark_continuous", "low_continuous")
CONTINUOUS_CYCLES = 32
CONTINUOUS_JUDGED = 4

LOGIC_OUT = (["px_rst", "px_tx", "az", "bs", "ramp_rst", "ramp_run", "convert_reset",
              "convert_signal", "done"]
             + [f"code{bit}" for bit in range(10, -1, -1)]
             + ["overflow", "valid", "early"]
             + [f"n_rst{bit}" for bit in range(9, -1, -1)]
             + [f"n_sig{bit}" for bit in range(9, -1, -1)])
WORDS = {"code": 11, "n_rst": 10, "n_sig": 10}
FLAGS = ("overflow", "valid", "early")
# Held high at the operating point with the pixel reset state, so every column
# starts alike and the sampled bias is not dumped by the first bs edge.
HELD = ("px_rst", "az", "bs", "ramp_rst")

PROBES = {"cmp": "cmp", "col": "x_dut.col", "fd": "x_dut.fd", "vin": "x_dut.x_cmp.vin",
          "az": "l_az", "convert_reset": "l_convert_reset", "convert_signal": "l_convert_signal"}
# held load-cascode bias, read in the continuous runs half a count before bs falls
HELD_NODE      = "x_dut.x_cmp.vbc_h"
HELD_READ      = TIMING["PIXEL_RESET"] + TIMING["RAMP_PRERUN"] - 0.5


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def count_time(count, cycle=0, windows=None):
    """Time of a count in a cycle; windows gives each cycle's window, short if None."""
    windows = windows or (0,) * (cycle + 1)
    before = sum(CYCLE_COUNTS[window] for window in windows[:cycle])
    return CYCLE_ORIGIN + (before + count) * measure.COUNT_S


def stop_time(windows):
    return count_time(SIGNAL_CLOSE[windows[-1]] + CODE_READ + 1, len(windows) - 1, windows)


def transfer_drive(name, codes, windows, slope):
    """Transfer drive stepped down in each cycle and restored in the next pixel reset.

    codes gives each cycle's input.
    """
    levels = [-(code * slope * measure.COUNT_S / COUPLING_RATIO / NOMINAL_GAIN) / FD_COUPLING
              for code in codes]
    points = ["0 0"]
    for cycle, level in enumerate(levels):
        if cycle:
            back = count_time(TX_RETURN, cycle, windows)
            points += [f"{back:.6g} {levels[cycle - 1]:.6g}", f"{back + 2e-9:.6g} 0"]
        edge = count_time(TRANSFER_COUNT + TX_DELAY, cycle, windows)
        points += [f"{edge:.6g} 0", f"{edge + 2e-9:.6g} {level:.6g}"]
    return f"V_{name}  {name}  0  PWL({' '.join(points)})\n"


def window_source(windows):
    """The window input, set for each cycle while the cycle before it transfers."""
    points = [f"0 {windows[0]}"]
    for cycle in range(1, len(windows)):
        at = count_time(TRANSFER_COUNT, cycle - 1, windows)
        points += [f"{at:.6g} {windows[cycle - 1]}", f"{at + 1e-9:.6g} {windows[cycle]}"]
    levels = " ".join(f"{point.split()[0]} {{{point.split()[1]}*vdd}}" for point in points)
    return f"V_window  window_a  0  PWL({levels})\n"


def supplies(column_source="{vdd}"):
    """The benchlib feeds, with the column feed on a source of its own."""
    return (benchlib.supplies(["bias", "ramp", "logic"])
            + f"V_column_supply  supply_column  0  {column_source}\n"
            + "R_column  supply_column  vdd_column  1\n")


def clock_phase(edge, period=measure.COUNT_S):
    """d_osc's initial phase in degrees for a first rising edge at edge.

    The oscillator's output falls where its phase passes 360 degrees and
    rises where it passes 180, starting from the initial phase at time 0.
    """
    return (180.0 + 360.0 * (1.0 - (edge / period) % 1.0)) % 360.0


def clock_model(edge, period=measure.COUNT_S):
    """The oscillator's model line, for a first rising edge at edge."""
    return (f".model clock d_osc (cntl_array=[0 2] freq_array=[{1 / period:.6g} {1 / period:.6g}]"
            f" duty_cycle=0.5 init_phase={clock_phase(edge, period):.6g} rise_delay=1e-12 fall_delay=1e-12)")


def logic_block(windows):
    outputs = [f"d_{name}" for name in LOGIC_OUT]
    for name in HELD:
        outputs[LOGIC_OUT.index(name)] = f"d_{name}_logic"
    held = "".join(f"A_{name}_held  [d_{name}_logic d_power_up] d_{name}  held_gate\n" for name in HELD)
    return f"""
* logic in Icarus; start held high gives back-to-back cycles
V_clk_ctl clk_ctl   0  1
A_clk     clk_ctl   d_clk  clock
{clock_model(CLOCK_EDGE)}
V_rst_n   rst_n_a   0  PWL(0 0 40n 0 40.1n {{vdd}})
V_start   start_a   0  PWL(0 0 {START_AT:.6g} 0 {START_AT + 0.1e-9:.6g} {{vdd}})
{window_source(windows)}A_in      [rst_n_a start_a window_a cmp power_up_a] [d_rst_n d_start d_window d_cmp d_power_up]  in_bridge
.model in_bridge adc_bridge (in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=10p fall_delay=10p)
A_logic   [d_clk d_rst_n d_start d_window d_cmp] [{" ".join(outputs)}]  logic_model
.model logic_model d_cosim (simulation="ivlng" sim_args=["../{IMAGE}"] delay={LOGIC_DELAY:.3g})
A_out     [{" ".join(f"d_{name}" for name in LOGIC_OUT)}] [{" ".join(f"l_{name}" for name in LOGIC_OUT)}]  out_bridge
.model out_bridge dac_bridge (out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=100p t_fall=100p)

* pixel reset state at the operating point
V_power_up  power_up_a  0  PWL(0 {{vdd}} {POWER_UP:.6g} {{vdd}} {POWER_UP + 0.1e-9:.6g} 0)
{held}.model held_gate d_or (rise_delay=1p fall_delay=1p)

* row select
V_sel_in  sel_in  0  {{vdd}}
"""


def logic_reads(windows):
    """.control lines that print every logic output word a short time after each cycle's code."""
    lines = []
    for cycle, window in enumerate(windows):
        at = count_time(SIGNAL_CLOSE[window] + CODE_READ, cycle, windows)
        for name in [bit for bit in LOGIC_OUT if bit.rstrip("0123456789") in WORDS] + list(FLAGS):
            lines.append(f"meas tran q{cycle}_{name} find v(l_{name}) at={at:.6g}")
            lines.append(f"echo logic {cycle}_{name} $&q{cycle}_{name}")
    return "\n".join(lines)


def waveform_control(windows, step=None, held=False):
    saves = " ".join(f"v({node})" for node in PROBES.values())
    digital = " ".join(f"v(l_{name})" for name in LOGIC_OUT
                       if name.rstrip("0123456789") in WORDS or name in FLAGS)
    held_save = f" v({HELD_NODE})" if held else ""
    held_write = f"\nwrdata held.txt v({HELD_NODE})" if held else ""
    return f""".save {saves} {digital} {benchlib.ARRAY_SAVES}{held_save}
.control
tran {PRINT_STEP:.3g} {stop_time(windows):.6g} 0 {step or MAX_STEP:.3g}
{benchlib.array_check_tran(*QUIET)}
wrdata wave.txt {saves}{held_write}
{logic_reads(windows)}
.endc"""


def holds_bias(env):
    """Whether the comparator in the netlist holds its load-cascode bias on vbc_h.

    A comparator whose load is biased straight from the line has no held
    node, and the continuous runs then print no held bias.
    """
    body = re.search(r"(?ims)^\.subckt\s+comparator\b(.*?)^\.ends", env.netlist.read_text())
    if body is None:
        raise spice.SimulationError(f"{env.netlist}: no comparator subcircuit")
    return re.search(r"\bvbc_h\b", body.group(1)) is not None


def column_deck(env, code, dut_codes, array_codes, windows, control=None,
                column_source="{vdd}", step=None, slope=measure.SLOPE_TARGET, held=False):
    """The whole column and the array through back-to-back cycles.

    dut_codes and array_codes give each cycle's input, windows each cycle's window.
    """
    controls = {"px_rst": "l_px_rst", "az": "l_az", "bs": "l_bs",
                "rst": "l_ramp_rst", "run": "l_ramp_run"}
    return f"""whole column, {env.corner}, column {dut_codes[-1]} codes, row {array_codes[-1]} codes
{env.header.read_text()}
{benchlib.PRECISION}{benchlib.models(env)}
{benchlib.trim_pins(code)}
{supplies(column_source)}
{benchlib.shared_blocks()}
{logic_block(windows)}
{benchlib.control_drivers(inputs=controls)}
* pixel transfer drive
{transfer_drive("tx_dut", dut_codes, windows, slope)}{transfer_drive("tx_array", array_codes, windows, slope)}
{benchlib.array("tx_dut", "tx_array")}
{control or waveform_control(windows, step, held)}
.end
"""


def compile_logic(env):
    """The Icarus image, under a lower-case name in the run folder."""
    env.folder.mkdir(parents=True, exist_ok=True)
    target = env.folder / IMAGE
    sources = ["benches/logic/conversion_logic.sv", "rtl/timing_generator.sv", "rtl/column_capture.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "conversion_logic", "-o", str(target), *sources],
                            cwd=env.root, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError("iverilog: " + (result.stderr.strip() or "no output image"))


def run_all(decks, folder, parallel=None, deck_name="column"):
    """Runs every deck in a folder of its name, at most parallel at once; returns the logs by name.

    Each deck's files are called deck_name, or after the deck when it is None.
    """
    parallel = parallel or PARALLEL or len(decks)
    waiting = list(decks.items())
    running, logs, failures = [], {}, []
    while waiting or running:
        while waiting and len(running) < parallel:
            name, deck = waiting.pop(0)
            running.append((name, spice.start(deck, folder / name, deck_name or name)))
        name, job = running.pop(0)
        try:
            logs[name] = spice.finish(job)
        except spice.SimulationError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise spice.SimulationError("; ".join(failures))
    return logs


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------

def waveforms(path):
    rows = measure.read_wrdata(path, columns=2 * len(PROBES))
    time = rows[:, 0]
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(PROBES)}


def rising(time, wave, level, start, stop, what):
    """First rising crossing in [start, stop]; a missing one fails the run."""
    try:
        at = measure.crossing_time(time, wave, level, start)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"{what}: {error}") from None
    if at > stop:
        raise spice.SimulationError(f"{what}: no rising edge between {start:.6g} and {stop:.6g} s")
    return at


def falling(time, wave, level, start, stop, what):
    return rising(time, -wave, -level, start, stop, what)


def falling_or_none(time, wave, level, start, stop):
    """First falling crossing in [start, stop], or None where there is none."""
    try:
        at = measure.crossing_time(time, -wave, -level, start)
    except measure.MeasureError:
        return None
    return at if at <= stop else None


def level_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise spice.SimulationError(f"no waveform at {instant:.6g} s")
    return float(np.interp(instant, time, wave))


def logic_words(log, cycle, vdd, where):
    found = spice.values(log, "logic")
    result = {}
    for word, bits in WORDS.items():
        levels = spice.require(found, [f"{cycle}_{word}{bit}" for bit in range(bits)], where)
        result[word] = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
    if result["code"] >= 1 << 10:
        result["code"] -= 1 << 11
    for flag in FLAGS:
        (level,) = spice.require(found, [f"{cycle}_{flag}"], where)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise spice.SimulationError(f"{where}: {flag} reads {level:.3g} V, neither low nor high")
        result[flag] = int(level > vdd / 2)
    return result


def analyse(folder, log, windows, vdd, above=False, first=0, held=False):
    """Per cycle from first: the logic's words, edge times, settled levels and the delay.

    held reads the held load-cascode bias of each cycle from held.txt.
    """
    time, wave = waveforms(folder / "wave.txt")
    if held:
        rows = measure.read_wrdata(folder / "held.txt")
        held_time, held_wave = rows[:, 0], rows[:, 1]
    half = vdd / 2
    lead_in = LEAD_IN * measure.COUNT_S
    settle = SETTLE_READ * measure.COUNT_S
    results = []
    for cycle in range(first, len(windows)):
        where = f"{folder.name}, cycle {cycle}"
        begin = count_time(0, cycle, windows)
        end = count_time(CYCLE_COUNTS[windows[cycle]], cycle, windows)
        words = logic_words(log, cycle, vdd, where)
        if not words["valid"]:
            raise spice.SimulationError(f"{where}: no valid code")

        # windows from the logic's own edges
        az_fall   = falling(time, wave["az"], half, begin, end, f"{where}, az")
        rst_open  = rising(time, wave["convert_reset"], half, begin, end, f"{where}, reset window")
        rst_close = falling(time, wave["convert_reset"], half, rst_open, end, f"{where}, reset window")
        sig_open  = rising(time, wave["convert_signal"], half, rst_close, end, f"{where}, signal window")
        sig_close = falling(time, wave["convert_signal"], half, sig_open, end, f"{where}, signal window")

        # comparator edges: each decision from the start of its lead-in; a
        # column already decided as a window opens reads count 0 there, as
        # the capture logic reads it with its early flag
        rst_early = level_at(time, wave["cmp"], rst_open) > half
        rst_edge = (rst_open if rst_early
                    else rising(time, wave["cmp"], half, rst_open - lead_in, rst_close, f"{where}, reset decision"))
        sig_edge = None
        if not above:
            sig_edge = (sig_open if level_at(time, wave["cmp"], sig_open) > half
                        else rising(time, wave["cmp"], half, sig_open, sig_close, f"{where}, signal decision"))

        # settled column and floating diffusion at the end of each ramp reset
        rst_read = rst_open - lead_in - settle
        sig_read = sig_open - lead_in - settle
        col = (level_at(time, wave["col"], rst_read), level_at(time, wave["col"], sig_read))
        fd = (level_at(time, wave["fd"], rst_read), level_at(time, wave["fd"], sig_read))

        # delay: vin back through its auto-zero level to the reset decision,
        # which an early reset capture does not have
        vin_az = level_at(time, wave["vin"], az_fall - 20e-9)
        cross = (None if rst_early
                 else rising(time, wave["vin"], vin_az, rst_open - lead_in, rst_edge, f"{where}, input crossing"))

        # return margin: the comparator back on the undecided side after the
        # ramp reset, counted to the start of the signal lead-in
        lead_start = sig_open - lead_in
        ramp_reset = lead_start - TIMING["RAMP_RESET"] * measure.COUNT_S
        back = (ramp_reset if level_at(time, wave["cmp"], ramp_reset) < half
                else falling_or_none(time, wave["cmp"], half, ramp_reset, sig_close))
        margin = (lead_start - (sig_close if back is None else back)) / measure.COUNT_S

        results.append({
            **words,
            "col_step": col[0] - col[1],
            "fd_step": fd[0] - fd[1],
            "edge_counts": (None if sig_edge is None
                            else measure.edge_conversion(rst_open, rst_edge, sig_open, sig_edge)),
            "delay": None if cross is None else (rst_edge - cross) / measure.COUNT_S,
            "return_margin": margin,
            "held_bias": (level_at(held_time, held_wave, count_time(HELD_READ, cycle, windows))
                          if held else None),
        })
    return results


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def sequence(name, dut, row, window):
    """Each cycle's window and inputs: the warm-up cycles, then the judged ones."""
    if name in CONTINUOUS:
        return (window,) * CONTINUOUS_CYCLES, (dut,) * CONTINUOUS_CYCLES, (row,) * CONTINUOUS_CYCLES
    judged = 1 if name in SINGLE else CYCLES
    windows = (0,) * WARM_UP + (window,) * judged
    if window:
        return windows, (0,) * WARM_UP + (dut,) * judged, (0,) * WARM_UP + (row,) * judged
    return windows, (dut,) * len(windows), (row,) * len(windows)


def run_inputs(env, code, slope, runs, step=None, parallel=None):
    """Every run of runs, checked against the array; returns cycle results by name."""
    plans = {name: sequence(name, *run) for name, run in runs.items()}
    held = {name: name in CONTINUOUS and holds_bias(env) for name in runs}
    decks = {name: column_deck(env, code, dut, row, windows, step=step, slope=slope, held=held[name])
             for name, (windows, dut, row) in plans.items()}
    logs = run_all(decks, env.folder, parallel)
    results = {}
    for name, (dut, _, _) in runs.items():
        benchlib.check_array(logs[name], name, benchlib.mismatch_on(env))
        results[name] = analyse(env.folder / name, logs[name], plans[name][0], env.vdd, above=dut < 0,
                                first=0 if name in CONTINUOUS else WARM_UP, held=held[name])
    return results


def judge(name, cycles, slope):
    """Code error per cycle against the expected code; fails on overflow."""
    errors = []
    for index, cycle in enumerate(cycles):
        if cycle["overflow"]:
            raise spice.SimulationError(f"{name}, cycle {index}: a window overflowed "
                                        f"(n_rst {cycle['n_rst']}, n_sig {cycle['n_sig']})")
        cycle["expected"] = measure.expected_code(cycle["col_step"], COUPLING_RATIO, slope)
        errors.append(cycle["code"] - cycle["expected"])
    return errors


def check_delay(cycles, name):
    for cycle in cycles:
        if cycle["delay"] is None:
            print(f"conversion: {name}: the comparator was decided as a reset window opened, "
                  "so that cycle has no delay", file=sys.stderr)
        elif not cycle["delay"] > 0:
            raise spice.SimulationError(f"{name}: comparator delay of {cycle['delay']:.3g} counts "
                                        "is not a delay")


def print_delay(cycle):
    if cycle["delay"] is not None:
        spice.print_figure("delay_counts", cycle["delay"])


def report(code, slope, results):
    spice.print_figure("trim_code", code)
    spice.print_figure("slope_v_per_ms", slope * 1e-3)

    for name, cycles in results.items():
        check_delay(cycles, name)

    # dark and low-light inputs
    for codes, names in JUDGED.items():
        for name in names:
            for cycle, error in zip(results[name], judge(name, results[name], slope)):
                spice.print_figure("code_error_lsb", error)
                spice.print_figure("code", cycle["code"])
                spice.print_figure("expected_code", cycle["expected"])
                spice.print_figure("n_rst", cycle["n_rst"])
                spice.print_figure("n_sig", cycle["n_sig"])
                spice.print_figure("early", cycle["early"])
                print_delay(cycle)
                if RUNS[name][0] > 0:
                    spice.print_figure("pixel_gain", cycle["col_step"] / cycle["fd_step"])
        flat, contrast = names
        for plain, against in zip(results[flat], results[contrast]):
            spice.print_figure("array_shift_lsb", against["edge_counts"] - plain["edge_counts"])

    # full range in the long window
    for name in FULL:
        for cycle, error in zip(results[name], judge(name, results[name], slope)):
            spice.print_figure("full_range_error_lsb", error)
            spice.print_figure("full_range_code", cycle["code"])
            spice.print_figure("full_range_expected", cycle["expected"])
            print_delay(cycle)
    flat, contrast = FULL
    for plain, against in zip(results[flat], results[contrast]):
        spice.print_figure("full_range_shift_lsb", against["edge_counts"] - plain["edge_counts"])

    # continuous conversion: the last cycles judged, every cycle's return
    for name in CONTINUOUS:
        cycles = results[name]
        judged = cycles[-CONTINUOUS_JUDGED:]
        for cycle, error in zip(judged, judge(name, judged, slope)):
            spice.print_figure("code_error_lsb", error)
            spice.print_figure("continuous_code", cycle["code"])
            spice.print_figure("continuous_early", cycle["early"])
        for cycle in cycles:
            spice.print_figure("return_margin_counts", cycle["return_margin"])
        spice.print_figure("return_margin_first_counts", cycles[0]["return_margin"])
        spice.print_figure("return_margin_last_counts", cycles[-1]["return_margin"])
        if cycles[0]["held_bias"] is None:
            print(f"conversion: {name}: the comparator holds no load-cascode bias, so none is printed",
                  file=sys.stderr)
            continue
        spice.print_figure("held_bias_first_v", cycles[0]["held_bias"])
        spice.print_figure("held_bias_last_v", cycles[-1]["held_bias"])

    # pixel above its reset level
    for cycle in results["above_reset"]:
        spice.print_figure("above_reset_code", cycle["code"])
        spice.print_figure("above_reset_early", cycle["early"])
        print_delay(cycle)


def main():
    env = spice.Environment()
    code, trials = benchlib.trim_search(env, env.folder)
    compile_logic(env)
    results = run_inputs(env, code, trials[code], RUNS)
    report(code, trials[code], results)


if __name__ == "__main__":
    benchlib.run_bench("conversion", main)
