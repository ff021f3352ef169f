# ==============================================================================
# model.py
# Model parameters from block runs, model against transistors
# ==============================================================================

import csv

import numpy as np

import benchlib
import conversion
from benchlib import measure, spice, trim
from kolumn import model

COUNT         = measure.COUNT_S
LEAD_IN       = benchlib.LEAD_IN
AZ_READ       = 20e-9         # before az falls, where the conversion bench reads vin
PARALLEL      = 4

# Ramps with the array decided. The trimmed code runs at the converting
# benches' precision with the column's nodes saved; the table's other codes
# need only their slope. The table is straight between the measured codes,
# as the trim's own law (B + code units) is.
SLOPE_CODES   = (0, 16, 32, 48, 63)
RAMP_STOP     = benchlib.RAMP_START + (LEAD_IN + measure.FULL_COUNTS + 8) * COUNT
RAMP_PROBES   = {"ramp": "ramp_far", "az": "az", "cmp": "cmp", "vin": "x_dut.x_cmp.vin",
                 "col": "x_dut.col", "fd": "x_dut.fd"}
SLOPE_PROBES  = {"ramp": "ramp_far"}

# Pulls every pixel about 0.33 V down after auto-zero, so that no comparator
# of the array decides before the long window closes.
UNDECIDED_TX  = -0.55
UNDECIDED     = {"ramp": "ramp_far", "cmp_array": "cmp_array"}

# follower swept from above its reset level through full scale; its gain
# and the gain's droop are fitted over the fall from the level it resets to
FOLLOWER_SPAN = (0.05, -0.45)
FOLLOWER_STEP = 5e-3
FOLLOWER_LAW  = 0.35          # fitted fall, a little beyond full scale

# inputs against transistors, none of them the conversion bench's: column
# and row in codes, and the window
RUNS = {
    "low_flat":  (12,  12,  0),
    "mid_flat":  (40,  40,  0),
    "high_flat": (72,  72,  0),
    "long_flat": (500, 500, 1),
}
JUDGED = {0: 2, 1: 1}         # judged cycles after the warm-up, by window


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ramp_deck(env, code, probes=RAMP_PROBES, tx_step=0.0, stop=RAMP_STOP, precise=True):
    """The array's ramp fixture at the run's own corner; the probes go to ramp.txt."""
    saves = " ".join(f"v({node})" for node in probes.values())
    options = benchlib.PRECISION if precise else ""
    # the whole 1024-count window is sampled, so these runs go to stop
    tran = (f"tran 5n {stop:.4g}" if precise
            else f"tran {benchlib.RAMP_PRINT} {stop:.4g} 0 {benchlib.RAMP_MAX_STEP}")
    return f"""ramp at code {code}, {env.corner}
{env.header.read_text()}
{options}{benchlib.models(env)}
{benchlib.ramp_fixture(tx_step=tx_step, code=code)}
.save {saves} {benchlib.ARRAY_SAVES}
.control
{tran}
wrdata ramp.txt {saves}
{benchlib.array_check_tran()}
.endc
.end
"""


def follower_deck(env):
    """Pixel follower and its sink on the bias block's lines, fd swept."""
    high, low = (env.vdd + offset for offset in FOLLOWER_SPAN)
    return f"""follower transfer, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.supplies(["bias", "column"])}
* bias block, its ramp reference sunk from a held level
I_ref     vdd_bias  iref  {benchlib.IREF_A}
X_bias    iref  vbn_px  vbc_px  vbn_cmp  vbc_cmp  iramp  vdd_bias  0  bias  m=1
V_iramp   iramp  0  {{vdd - 0.5}}

* pixel and its sink
V_fd      fd   0  {{vdd}}
V_sel     sel  0  {{vdd}}
X_sf      fd   sel  col  vdd_column  0  pixel_sf    m=1
X_pb      col  vbn_px  vbc_px  0  pixel_bias        m=1

.control
dc V_fd {high:.6g} {low:.6g} {-FOLLOWER_STEP:.6g}
wrdata follower.txt v(col)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Ramp and comparator
# ------------------------------------------------------------------------------

def read_probes(path, probes):
    rows = measure.read_wrdata(path, columns=2 * len(probes))
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(probes)}


def window_line(time, ramp, start=benchlib.RAMP_START):
    """Best-fit line of the ramp over the long window, start being the lead-in's.

    Returns the line's slope (V/s), its level at start, and the ramp less
    the line at each count of the window in steps of the line.
    """
    levels = measure.sample_counts(time, ramp, start + LEAD_IN * COUNT, measure.FULL_COUNTS)
    index = np.arange(levels.size)
    step, offset = np.polyfit(index, levels, 1)
    if not step > 0:
        raise measure.MeasureError("ramp: the window's best-fit line does not rise")
    return float(step / COUNT), float(offset - LEAD_IN * step), (levels - (offset + step * index)) / step


def slope_table(measured):
    """Slope of every code, straight between the measured codes."""
    codes = sorted(measured)
    if not codes or codes[0] != 0 or codes[-1] != trim.TRIM_CODES - 1:
        raise measure.MeasureError(f"slope table: codes 0 and {trim.TRIM_CODES - 1} must be measured")
    slopes = [measured[code] for code in codes]
    if not all(np.isfinite(slope) and slope > 0 for slope in slopes):
        raise measure.MeasureError("slope table: a measured slope is not a positive number")
    return np.interp(np.arange(trim.TRIM_CODES), codes, slopes)


def law_residual_pct(measured):
    """Largest departure of a measured slope from the straight line through all of them."""
    codes = np.array(sorted(measured), dtype=float)
    slopes = np.array([measured[int(code)] for code in codes])
    fitted = np.polyval(np.polyfit(codes, slopes, 1), codes)
    return float(100.0 * np.max(np.abs(slopes / fitted - 1.0)))


def rising(time, wave, level, start, what):
    try:
        return measure.crossing_time(time, wave, level, start)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: {error}") from None


def level_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise measure.MeasureError(f"no waveform at {instant:.6g} s")
    return float(np.interp(instant, time, wave))


def reset_decision(time, waves, vdd, start=benchlib.RAMP_START):
    """The column's own decision at its reset level in a ramp run.

    The input crossing is vin back through its auto-zero level, as the
    conversion bench times the delay. The trip offset is the ramp's travel
    past its auto-zero level at that crossing, less twice the column's own
    fall since auto-zero, which the ramp makes up as well.
    """
    half = vdd / 2
    az_fall = rising(time, -waves["az"], -half, 0.0, "az")
    if az_fall > start:
        raise measure.MeasureError("az falls after the ramp starts")
    sample = az_fall - AZ_READ
    if level_at(time, waves["cmp"], start) > half:
        raise measure.MeasureError("cmp is high as the ramp starts")
    cross = rising(time, waves["vin"], level_at(time, waves["vin"], sample), start, "input crossing")
    edge = rising(time, waves["cmp"], half, start, "reset decision")
    if not edge > cross:
        raise measure.MeasureError("the reset decision comes before its input crossing")
    column_fall = level_at(time, waves["col"], sample) - level_at(time, waves["col"], cross)
    return {
        "ramp_az": level_at(time, waves["ramp"], sample),
        "fd_az":   level_at(time, waves["fd"], sample),
        "delay":   (edge - cross) / COUNT,
        "trip":    (level_at(time, waves["ramp"], cross) - level_at(time, waves["ramp"], sample)
                    - model.COUPLING_RATIO * column_fall),
    }


def undecided_line(time, waves, vdd):
    """Window line of a ramp whose array stays undecided; a decision anywhere in it fails."""
    slope, _, _ = window_line(time, waves["ramp"])
    close = benchlib.RAMP_START + (LEAD_IN + measure.FULL_COUNTS) * COUNT
    span = (time >= benchlib.RAMP_START) & (time <= close)
    if waves["cmp_array"][span].max() > 0.5 * vdd:
        raise measure.MeasureError("the array decided inside the undecided window")
    return slope


# ------------------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------------------

def follower_law(path, fd_reset, fd_fall):
    """Small-step gain and its droop per volt, from the swept transfer below fd_reset.

    The column's fall over the floating diffusion's fall f is fitted as
    g (f - k f^2 / 2) by least squares from 0 to fd_fall.
    """
    rows = measure.read_wrdata(path)
    fd, col = rows[::-1, 0], rows[::-1, 1]
    if not fd_fall > 0:
        raise measure.MeasureError("follower: the fall must be positive")
    if np.any(np.diff(fd) <= 0) or not (fd[0] <= fd_reset - fd_fall and fd_reset <= fd[-1]):
        raise measure.MeasureError(f"follower: the sweep does not cover {fd_reset - fd_fall:.4g} "
                                   f"to {fd_reset:.4g} V")
    fall = fd_reset - fd
    inside = (fall >= 0) & (fall <= fd_fall + 1e-12)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("follower: fewer than 4 points in the fitted fall")
    drop = np.interp(fd_reset, fd, col) - col[inside]
    basis = np.column_stack([fall[inside], fall[inside] ** 2])
    (linear, square), *_ = np.linalg.lstsq(basis, drop, rcond=None)
    if not linear > 0:
        raise measure.MeasureError(f"follower: gain of {linear:.4g}")
    return float(linear), float(-2.0 * square / linear)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def plan(dut, row, window):
    """Each cycle's window and inputs: the warm-up cycles, then the judged ones."""
    judged = JUDGED[window]
    windows = (0,) * conversion.WARM_UP + (window,) * judged
    if window:
        warm = (0,) * conversion.WARM_UP
        return windows, warm + (dut,) * judged, warm + (row,) * judged
    return windows, (dut,) * len(windows), (row,) * len(windows)


def decision_inputs(folder, windows, vdd, first=conversion.WARM_UP):
    """Each cycle's floating-diffusion fall from auto-zero to the reset decision
    and from there to the signal decision, with the signal decision's delay.

    The floating diffusion droops all through a conversion, so its levels
    are read where vin crosses its auto-zero level, which is the instant
    that the comparator converts.
    """
    time, wave = conversion.waveforms(folder / "wave.txt")
    half = vdd / 2
    lead_in = LEAD_IN * COUNT
    result = []
    for cycle in range(first, len(windows)):
        where = f"{folder.name}, cycle {cycle}"
        begin = conversion.count_time(0, cycle, windows)
        end = conversion.count_time(conversion.CYCLE_COUNTS[windows[cycle]], cycle, windows)
        az_fall = conversion.falling(time, wave["az"], half, begin, end, f"{where}, az")
        reset_open = conversion.rising(time, wave["convert_reset"], half, begin, end, f"{where}, reset window")
        signal_open = conversion.rising(time, wave["convert_signal"], half, reset_open, end,
                                        f"{where}, signal window")
        vin_az = conversion.level_at(time, wave["vin"], az_fall - AZ_READ)
        reset = conversion.rising(time, wave["vin"], vin_az, reset_open - lead_in, end,
                                  f"{where}, reset input crossing")
        signal = conversion.rising(time, wave["vin"], vin_az, signal_open - lead_in, end,
                                   f"{where}, signal input crossing")
        edge = conversion.rising(time, wave["cmp"], half, signal, end, f"{where}, signal decision")
        fd = [conversion.level_at(time, wave["fd"], instant) for instant in (az_fall - AZ_READ, reset, signal)]
        result.append({"fd_droop": fd[0] - fd[1], "fd_step": fd[1] - fd[2],
                       "signal_delay": (edge - signal) / COUNT})
    return result


def model_word(parameters, fd_step, window, fd_droop=0.0, lead_ns=0.0):
    """The model's conversion captured on a count grid lead_ns ahead of its ramp.

    The bench's logic counts LOGIC_DELAY ahead of the controls it drives,
    the ramp's run among them, so the model's edges are moved by as much
    before they are captured.
    """
    result = model.convert(parameters, fd_step, window, fd_droop=fd_droop)

    def moved(edge):
        return None if edge is None else edge + lead_ns
    reset = model.capture(moved(result.reset_edge_ns), model.RESET_WINDOW)
    signal = model.capture(moved(result.signal_edge_ns), model.SIGNAL_WINDOWS[window])
    code, overflow, early = model.readout(reset, signal)
    return result, code, overflow, early


def write_transfer(path, transfer):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "input_mv", "deviation_lsb"])
        for code, level, deviation in zip(transfer.codes, transfer.input_mv, transfer.deviation_lsb):
            writer.writerow([int(code), f"{level:.6f}", f"{deviation:.5f}"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def block_decks(env, code):
    decks = {f"ramp_{code}": ramp_deck(env, code)}
    for each in SLOPE_CODES:
        decks.setdefault(f"ramp_{each}", ramp_deck(env, each, SLOPE_PROBES, precise=False))
    decks["undecided"] = ramp_deck(env, code, UNDECIDED, UNDECIDED_TX, precise=False)
    decks["follower"] = follower_deck(env)
    return decks


def block_values(env, code):
    """The model's values from the block runs, written to the run folder."""
    slopes = {}
    for each in sorted(set(SLOPE_CODES) | {code}):
        probes = RAMP_PROBES if each == code else SLOPE_PROBES
        time, waves = read_probes(env.folder / f"ramp_{each}" / "ramp.txt", probes)
        slopes[each], start, inl = window_line(time, waves["ramp"])
        if each == code:
            decision = reset_decision(time, waves, env.vdd)
            line_start, profile = start, inl

    # Both slopes are window lines, so that the model's undecided line is the
    # one a flat row converts on.
    undecided = undecided_line(*read_probes(env.folder / "undecided" / "ramp.txt", UNDECIDED), env.vdd)
    gain, droop = follower_law(env.folder / "follower" / "follower.txt", decision["fd_az"], FOLLOWER_LAW)

    measured = ", ".join(str(each) for each in sorted(slopes))
    values = {
        "source":               f"benches/model.py at {env.corner} ({env.process}, {env.vdd:g} V, "
                                f"{env.temp:g} C), slopes measured at codes {measured}",
        "trim_code":            code,
        "slope_table_v_per_ms": [round(float(slope) * 1e-3, 6) for slope in slope_table(slopes)],
        "ramp_start_mv":        round(1e3 * (decision["ramp_az"] - line_start), 5),
        "ramp_inl_lsb":         [round(float(value), 5) for value in profile],
        "slope_change_pct":     round(100.0 * (slopes[code] / undecided - 1.0), 5),
        "pixel_gain":           round(gain, 6),
        "gain_droop_per_v":     round(droop, 6),
        "delay_counts":         round(decision["delay"], 5),
        "trip_offset_mv":       round(1e3 * decision["trip"], 5),
    }
    path = env.folder / "model_parameters.json"
    model.write_parameters(path, values)
    return model.load_parameters(path), values, law_residual_pct(slopes)


def main():
    env = spice.Environment()
    code, trials = benchlib.trim_search(env, env.folder)
    conversion.compile_logic(env)

    # block runs and transistor conversions together
    decks = block_decks(env, code)
    plans = {name: plan(*run) for name, run in RUNS.items()}
    for name, (windows, dut, row) in plans.items():
        decks[name] = conversion.column_deck(env, code, dut, row, windows, slope=trials[code])
    logs = conversion.run_all(decks, env.folder, PARALLEL, deck_name=None)
    for name, log in logs.items():
        if name != "follower":
            benchlib.check_array(log, name, benchlib.mismatch_on(env))

    fitted, values, residual = block_values(env, code)
    for key in ("trim_code", "ramp_start_mv", "slope_change_pct", "pixel_gain", "gain_droop_per_v", "delay_counts",
                "trip_offset_mv"):
        spice.print_figure(key, values[key])
    spice.print_figure("slope_v_per_ms", values["slope_table_v_per_ms"][code])
    spice.print_figure("slope_law_residual_pct", residual)
    spice.print_figure("ramp_inl_lsb", max(abs(value) for value in values["ramp_inl_lsb"]))

    # the same inputs on the model
    lead_ns = conversion.LOGIC_DELAY * 1e9
    for name, (dut, row, window) in RUNS.items():
        windows = plans[name][0]
        folder = env.folder / name
        cycles = conversion.analyse(folder, logs[name], windows, env.vdd, first=conversion.WARM_UP)
        for cycle, inputs in zip(cycles, decision_inputs(folder, windows, env.vdd)):
            result, word, overflow, early = model_word(fitted, inputs["fd_step"], window,
                                                       inputs["fd_droop"], lead_ns)
            if cycle["overflow"] or cycle["early"] or overflow or early:
                raise spice.SimulationError(
                    f"{name}: a flagged word (transistor code {cycle['code']}, overflow "
                    f"{cycle['overflow']}, early {cycle['early']}; model code {word}, "
                    f"overflow {int(overflow)}, early {int(early)})")
            spice.print_figure("code_difference_lsb", cycle["code"] - word)
            spice.print_figure("code", cycle["code"])
            spice.print_figure("model_code", word)
            spice.print_figure("edge_difference_lsb", cycle["edge_counts"] - result.edge_counts)
            spice.print_figure("signal_delay_counts", inputs["signal_delay"])

    # full range on the model
    inl, transfer = model.converter_inl_lsb(fitted)
    spice.print_figure("converter_inl_lsb", inl)
    write_transfer(env.folder / "model_transfer.csv", transfer)


if __name__ == "__main__":
    benchlib.run_bench("model", main)
