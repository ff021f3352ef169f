# ==============================================================================
# model.py
# Behavioural model of the column conversion
# ==============================================================================

import json
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolumn import measure, trim

ROOT                = Path(__file__).resolve().parent.parent
COUNT_NS            = measure.COUNT_S * 1e9
COUPLING_RATIO      = 2.0          # C_C/C_R, two units against one
GRAY_BITS           = 10
COUNT_MASK          = (1 << GRAY_BITS) - 1
RESET_OVERFLOW_CODE = 1023
INL_POINTS          = measure.FULL_COUNTS


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

TIMING_NAMES = ("LEAD_IN", "RESET_WINDOW", "TRANSFER", "SIGNAL_SHORT", "SIGNAL_LONG")


def read_timing(path):
    """Phase lengths in counts from the timing generator's parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"timing: cannot read {path}: {error}") from None
    timing = {name: int(value) for name, value in
              re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    missing = [name for name in TIMING_NAMES if name not in timing]
    if missing:
        raise ModelError(f"timing: {path} has no parameter " + ", ".join(missing))
    return timing


TIMING         = read_timing(ROOT / "rtl" / "timing_generator.sv")
LEAD_IN        = TIMING["LEAD_IN"]
RESET_WINDOW   = TIMING["RESET_WINDOW"]
SIGNAL_WINDOWS = {0: TIMING["SIGNAL_SHORT"], 1: TIMING["SIGNAL_LONG"]}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# JSON keys and their units. The slopes and the INL profile are those of a
# ramp whose row has decided, as the trim search and the INL bench see it.
KEYS = {
    "source":               "text",     # where the values come from
    "trim_code":            "code",     # the trim search's choice
    "slope_table_v_per_ms": "V/ms",     # slope at each of the 64 trim codes
    "ramp_start_mv":        "mV",       # best-fit line at the lead-in start, below the auto-zero level
    "ramp_inl_lsb":         "LSB",      # ramp less its best-fit line, each count of the long window
    "slope_change_pct":     "%",        # decided slope against undecided
    "pixel_gain":           "V/V",      # column step over floating-diffusion step, small steps
    "gain_droop_per_v":     "1/V",      # fall of that gain per volt of floating-diffusion fall
    "delay_counts":         "counts",   # input crossing to output edge
    "trip_offset_mv":       "mV",       # ramp travel past the auto-zero level to the trip point
}


@dataclass(frozen=True, eq=False)
class Parameters:
    source:       str
    trim_code:    int
    slopes:       np.ndarray    # V/s
    ramp_start:   float         # V
    ramp_inl:     np.ndarray    # LSB
    slope_change: float         # fraction
    pixel_gain:   float
    gain_droop:   float         # 1/V
    delay:        float         # counts
    trip_offset:  float         # V


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _number(values, key, where):
    value = values[key]
    if not _finite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def _numbers(values, key, length, where):
    array = values[key]
    if not isinstance(array, list):
        raise ModelError(f"{where}: {key} is not a list of numbers")
    if len(array) != length:
        raise ModelError(f"{where}: {key} holds {len(array)} values, not {length}")
    for index, value in enumerate(array):
        if not _finite(value):
            raise ModelError(f"{where}: {key}[{index}] is not a finite number ({value!r})")
    return np.array(array, dtype=float)


def parameters_from_values(values, where="model parameters"):
    """Checked parameters from the JSON values, in their JSON units."""
    if not isinstance(values, dict):
        raise ModelError(f"{where}: not a JSON object")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{where}: key " + ", ".join(missing) + " missing")
    unknown = sorted(set(values) - set(KEYS))
    if unknown:
        raise ModelError(f"{where}: unknown key " + ", ".join(unknown))

    source = values["source"]
    if not isinstance(source, str) or not source.strip():
        raise ModelError(f"{where}: source must say where the values come from")

    code = values["trim_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < trim.TRIM_CODES:
        raise ModelError(f"{where}: trim_code {code!r} is not a code from 0 to {trim.TRIM_CODES - 1}")

    slopes = _numbers(values, "slope_table_v_per_ms", trim.TRIM_CODES, where)
    for index, slope in enumerate(slopes):
        if not slope > 0:
            raise ModelError(f"{where}: slope_table_v_per_ms[{index}] is not positive ({slope:g})")

    gain = _number(values, "pixel_gain", where)
    if not gain > 0:
        raise ModelError(f"{where}: pixel_gain is not positive ({gain:g})")
    droop = _number(values, "gain_droop_per_v", where)
    if not abs(droop) < 1:
        raise ModelError(f"{where}: gain_droop_per_v of {droop:g} leaves no gain over a volt")
    delay = _number(values, "delay_counts", where)
    if delay < 0:
        raise ModelError(f"{where}: delay_counts is negative ({delay:g})")
    change = _number(values, "slope_change_pct", where)
    if not change > -100:
        raise ModelError(f"{where}: slope_change_pct of {change:g} leaves no slope")

    return Parameters(
        source       = source,
        trim_code    = code,
        slopes       = 1e3 * slopes,
        ramp_start   = 1e-3 * _number(values, "ramp_start_mv", where),
        ramp_inl     = _numbers(values, "ramp_inl_lsb", INL_POINTS, where),
        slope_change = 1e-2 * change,
        pixel_gain   = gain,
        gain_droop   = droop,
        delay        = delay,
        trip_offset  = 1e-3 * _number(values, "trip_offset_mv", where),
    )


def load_parameters(path):
    """Parameters from the JSON file that the model bench writes."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"model parameters: {path} not found") from None
    except OSError as error:
        raise ModelError(f"model parameters: cannot read {path}: {error}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"model parameters: {path} is not JSON ({error})") from None
    return parameters_from_values(values, str(path))


def write_parameters(path, values):
    """Checks the values and writes them one key a line, source first."""
    parameters_from_values(values, str(path))
    lines = [f"{json.dumps(key)}: {json.dumps(values[key])}" for key in KEYS]
    Path(path).write_text("{" + ",\n ".join(lines) + "}\n")


# ------------------------------------------------------------------------------
# Ramp and comparator
# ------------------------------------------------------------------------------

def _trim(parameters, code):
    code = parameters.trim_code if code is None else code
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < trim.TRIM_CODES:
        raise ModelError(f"trim code {code!r} is not a code from 0 to {trim.TRIM_CODES - 1}")
    return int(code)


def slope(parameters, code=None):
    """Ramp slope at a trim code once the row has decided, V/s."""
    return float(parameters.slopes[_trim(parameters, code)])


def lsb(parameters, code=None):
    """Ramp travel in one count, V."""
    return slope(parameters, code) * measure.COUNT_S


def column_drop(parameters, fd_drop):
    """Column fall for a floating-diffusion fall, V.

    The follower's gain falls by gain_droop for each volt of fall, so the
    column falls by g (f - k f^2 / 2).
    """
    fd_drop = np.asarray(fd_drop, dtype=float)
    result = parameters.pixel_gain * (fd_drop - 0.5 * parameters.gain_droop * fd_drop ** 2)
    return float(result) if result.ndim == 0 else result


def fd_for_column(parameters, column):
    """Floating-diffusion fall that gives a column fall, the inverse of column_drop, V."""
    column = np.asarray(column, dtype=float)
    droop = parameters.gain_droop
    if droop == 0:
        result = column / parameters.pixel_gain
    else:
        root = 1.0 - 2.0 * droop * column / parameters.pixel_gain
        if np.any(root < 0):
            raise ModelError("follower: no floating-diffusion fall gives that column fall")
        result = 2.0 * column / parameters.pixel_gain / (1.0 + np.sqrt(root))
    return float(result) if result.ndim == 0 else result


def ideal_code(parameters, fd_step, code=None):
    """Code of a floating-diffusion step on the trimmed ramp, unquantized."""
    return measure.expected_code(column_drop(parameters, fd_step), COUPLING_RATIO, slope(parameters, code))


def input_for_code(parameters, codes, code=None):
    """Floating-diffusion step whose ideal code is codes, V."""
    return fd_for_column(parameters, codes * lsb(parameters, code) / COUPLING_RATIO)


def trip_travel(parameters, fd_drop):
    """Ramp travel from its start level to the column's trip point, V.

    A column step of v moves the comparator input by 2/3 v, and the ramp
    moves it by 1/3 of its travel, so the ramp must travel C_C/C_R v further.
    """
    return parameters.ramp_start + parameters.trip_offset + COUPLING_RATIO * column_drop(parameters, fd_drop)


def ramp_travel(parameters, counts, code=None, row_edge=math.inf):
    """Ramp level above its start, counts after the lead-in starts, V.

    The ramp runs at the undecided slope until the row's comparators have
    decided (row_edge, in counts) and at the table's slope after. The INL
    profile starts at zero with the ramp and reaches its first point as the
    window opens.
    """
    counts = np.asarray(counts, dtype=float)
    decided = lsb(parameters, code)
    undecided = decided / (1.0 + parameters.slope_change)
    line = undecided * np.minimum(counts, row_edge) + decided * np.maximum(counts - row_edge, 0.0)
    profile_counts = np.concatenate(([-LEAD_IN], np.arange(INL_POINTS)))
    profile = np.concatenate(([0.0], parameters.ramp_inl))
    return line + decided * np.interp(counts - LEAD_IN, profile_counts, profile)


def crossing(parameters, travel, stop, code=None, row_edge=math.inf):
    """First count after the lead-in starts at which the ramp has travelled travel.

    None if the ramp stops (at stop) short of it, 0 if it is there at the start.
    The ramp is linear between counts and at the row's edge, so linear
    interpolation on that grid is exact.
    """
    if travel <= 0:
        return 0.0
    grid = np.arange(0.0, stop + 1.0)
    if 0 < row_edge < stop:
        grid = np.union1d(grid, [row_edge])
    grid = grid[grid <= stop]
    level = ramp_travel(parameters, grid, code, row_edge)
    reached = np.nonzero(level >= travel)[0]
    if reached.size == 0:
        return None
    i = int(reached[0])
    if i == 0:
        return 0.0
    fraction = (travel - level[i - 1]) / (level[i] - level[i - 1])
    return float(grid[i - 1] + fraction * (grid[i] - grid[i - 1]))


def comparator_edge(parameters, fd_drop, stop, code=None, row_edge=math.inf):
    """Rising output edge in counts after the lead-in starts, or None.

    fd_drop is the floating diffusion's fall since auto-zero. A column whose
    trip point the ramp has passed before it starts is high from the start
    of the lead-in (edge 0).
    """
    travel = trip_travel(parameters, fd_drop)
    if travel <= 0:
        return 0.0
    at = crossing(parameters, travel, stop, code, row_edge)
    return None if at is None else at + parameters.delay


def window_edge(parameters, fd_drop, row_drop, length, code=None):
    """The column's edge in one window, with the row deciding around it.

    The row's load on the ramp changes as its first stages swing, which is
    over by its output edge, so the decided slope applies from the row's edge.
    """
    stop = LEAD_IN + length
    row_edge = comparator_edge(parameters, row_drop, stop, code)
    return comparator_edge(parameters, fd_drop, stop, code,
                           math.inf if row_edge is None else row_edge)


# ------------------------------------------------------------------------------
# Counter and capture
# ------------------------------------------------------------------------------

def binary_to_gray(value):
    value = int(value) & COUNT_MASK
    return value ^ (value >> 1)


def gray_to_binary(gray):
    gray, value = int(gray) & COUNT_MASK, 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


@dataclass(frozen=True)
class Capture:
    count:    int
    overflow: bool
    early:    bool


def capture(edge_ns, length):
    """One window's capture of a comparator edge given in ns after the lead-in starts.

    A decision by the window's first count, or before the window opens,
    reads count 0 and early, and no edge inside the window reads the last
    count of the window and overflow.
    """
    if edge_ns is not None and not math.isfinite(edge_ns):
        raise ModelError(f"capture: edge {edge_ns!r} is not finite")
    if edge_ns is not None and edge_ns < LEAD_IN * COUNT_NS:
        return Capture(0, False, True)
    if edge_ns is None or edge_ns >= (LEAD_IN + length) * COUNT_NS:
        return Capture(length - 1, True, False)
    count = int((edge_ns - LEAD_IN * COUNT_NS) // COUNT_NS)
    return Capture(gray_to_binary(binary_to_gray(count)), False, count == 0)


def readout(reset, signal):
    """Digital CDS of the two captures: code, overflow and early."""
    code = RESET_OVERFLOW_CODE if reset.overflow else signal.count - reset.count
    return code, reset.overflow or signal.overflow, reset.early or signal.early


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    reset_edge_ns:  float | None
    signal_edge_ns: float | None
    reset:          Capture
    signal:         Capture
    code:           int
    overflow:       bool
    early:          bool

    @property
    def edge_counts(self):
        """Digital CDS of the edge times, free of quantization."""
        if self.reset_edge_ns is None or self.signal_edge_ns is None:
            return None
        return (self.signal_edge_ns - self.reset_edge_ns) / COUNT_NS


def convert(parameters, fd_step, window=0, *, fd_droop=0.0, row_step=None, row_droop=None, code=None):
    """One conversion of a floating-diffusion step (V, positive for light).

    fd_droop is the floating diffusion's fall between auto-zero and the reset
    conversion. The rest of the row converts row_step and row_droop, the
    column's own values where None (a flat image).
    """
    if window not in SIGNAL_WINDOWS:
        raise ModelError(f"window {window!r} is neither 0 nor 1")
    row_step = fd_step if row_step is None else row_step
    row_droop = fd_droop if row_droop is None else row_droop
    for name, value in (("fd_step", fd_step), ("fd_droop", fd_droop),
                        ("row_step", row_step), ("row_droop", row_droop)):
        if not _finite(value):
            raise ModelError(f"convert: {name} {value!r} is not a finite number")

    reset_edge = window_edge(parameters, fd_droop, row_droop, RESET_WINDOW, code)
    signal_edge = window_edge(parameters, fd_droop + fd_step, row_droop + row_step,
                              SIGNAL_WINDOWS[window], code)
    reset_ns = None if reset_edge is None else reset_edge * COUNT_NS
    signal_ns = None if signal_edge is None else signal_edge * COUNT_NS
    reset = capture(reset_ns, RESET_WINDOW)
    signal = capture(signal_ns, SIGNAL_WINDOWS[window])
    result, overflow, early = readout(reset, signal)
    return Conversion(reset_ns, signal_ns, reset, signal, result, overflow, early)


# ------------------------------------------------------------------------------
# Full-range transfer
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Transfer:
    codes:         np.ndarray
    input_mv:      np.ndarray   # floating-diffusion step at which each code begins
    deviation_lsb: np.ndarray   # from the best-fit line


def converter_inl_lsb(parameters, code=None):
    """INL of the long window's transfer in a flat image, and the transfer.

    Each code begins where the signal edge passes a count change, so its
    input follows from the ramp's travel one delay before that change. In a
    flat image the row decides with the column, so the ramp is undecided there.
    """
    length = SIGNAL_WINDOWS[1]
    dark = convert(parameters, 0.0, 1, code=code)
    if dark.reset.overflow or dark.reset.early:
        raise ModelError("transfer: the reset conversion is early or overflows")

    changes = np.arange(1, length)
    crossings = LEAD_IN + changes - parameters.delay
    keep = crossings > 0
    travel = ramp_travel(parameters, crossings[keep], code)
    # the converter's own input is the column, so the follower's bend is not in it
    column = (travel - parameters.ramp_start - parameters.trip_offset) / COUPLING_RATIO

    inl = measure.best_fit_inl(column)
    index = np.arange(column.size)
    step, offset = np.polyfit(index, column, 1)
    transfer = Transfer(codes         = changes[keep] - dark.reset.count,
                        input_mv      = 1e3 * fd_for_column(parameters, column),
                        deviation_lsb = (column - (offset + step * index)) / step)
    return inl, transfer


# ------------------------------------------------------------------------------
# Logic bench vectors
# ------------------------------------------------------------------------------

# Edges keep this far from a clock edge, because an edge on the clock may be
# taken in either count and the vectors give one answer.
GUARD_COUNTS = 0.2
DRAWS        = 100

CASES   = ("normal", "dark", "reset_early", "signal_early", "above_reset", "signal_overflow",
           "reset_overflow")
WEIGHTS = (0.52, 0.12, 0.06, 0.06, 0.06, 0.1, 0.08)


def _drop_for_edge(parameters, counts, code):
    """Floating-diffusion fall whose edge comes counts after the window opens, straight ramp."""
    travel = (LEAD_IN + counts - parameters.delay) * lsb(parameters, code)
    return fd_for_column(parameters, (travel - parameters.ramp_start - parameters.trip_offset)
                         / COUPLING_RATIO)


def _inputs(rng, parameters, case, length, code):
    """(fd_droop, fd_step) of one column for a case."""
    def above_reset():
        return parameters.delay - LEAD_IN - rng.uniform(1, 100)

    # With a delay longer than the lead-in, no edge can fall inside it
    def early():
        low, high = parameters.delay - LEAD_IN + GUARD_COUNTS, -GUARD_COUNTS
        return rng.uniform(low, high) if low < high else above_reset()

    # a few counts of spread in the reset level, so that reset edges move too
    droop = input_for_code(parameters, rng.uniform(-4, 4), code)
    if case == "reset_early":
        droop = _drop_for_edge(parameters, early(), code)
    elif case == "reset_overflow":
        droop = _drop_for_edge(parameters, RESET_WINDOW + rng.uniform(GUARD_COUNTS, 200), code)

    if case == "dark":
        return droop, input_for_code(parameters, rng.uniform(-3, 3), code)
    if case == "reset_overflow":
        return droop, input_for_code(parameters, rng.uniform(0, 400), code)
    if case == "signal_early":
        counts = early()
    elif case == "above_reset":
        counts = above_reset()
    elif case == "signal_overflow":
        counts = length + rng.uniform(GUARD_COUNTS, 300)
    else:
        counts = rng.uniform(1, length - 1)
    return droop, _drop_for_edge(parameters, counts, code) - droop


def _written(edge_ns, last_counts):
    """The edge as the vectors give it, None from the ramp's reset on."""
    if edge_ns is None or edge_ns >= last_counts * COUNT_NS:
        return None
    return edge_ns


def _clear_of_clock(edge_ns):
    if edge_ns is None or edge_ns == 0.0:
        return True
    fraction = (edge_ns / COUNT_NS) % 1.0
    return GUARD_COUNTS <= fraction <= 1.0 - GUARD_COUNTS


def _text(edge_ns):
    return "none" if edge_ns is None else f"{edge_ns:.3f}"


def write_logic_vectors(path, parameters, conversions, columns, seed):
    """The logic bench's vector file, from the model at fixed seeds.

    Each conversion gives its window and trim code, then each column's
    comparator edges and the word that the column must read out.
    """
    if conversions < 2 or columns < 1 or conversions * columns < len(CASES):
        raise ModelError(f"logic vectors: {conversions} conversions of {columns} columns "
                         f"cannot hold both windows and all {len(CASES)} cases")
    rng = np.random.default_rng(seed)
    lines = [f"# logic vectors from kolumn.model, seed {seed}",
             f"# parameters: {parameters.source}",
             "# edge times in ns after the ramp_run rise that starts each lead-in;",
             "# 0 is cmp high from the start of the lead-in, none is no edge before the ramp resets"]
    seen = set()

    for index in range(conversions):
        window = index if index < 2 else int(rng.integers(2))
        code = parameters.trim_code if index == 0 or rng.random() < 0.75 else int(rng.integers(trim.TRIM_CODES))
        length = SIGNAL_WINDOWS[window]
        lines.append(f"conversion {index} window {window} trim {code}")

        for column in range(columns):
            slot = index * columns + column
            case = CASES[slot] if slot < len(CASES) else CASES[rng.choice(len(CASES), p=WEIGHTS)]
            for _ in range(DRAWS):
                droop, step = _inputs(rng, parameters, case, length, code)
                result = convert(parameters, step, window, fd_droop=droop, code=code)
                # The ramp holds through the transfer after the reset window and
                # resets as the signal window closes, so only a late reset edge comes.
                reset_ns = _written(result.reset_edge_ns, LEAD_IN + RESET_WINDOW + TIMING["TRANSFER"])
                signal_ns = _written(result.signal_edge_ns, LEAD_IN + length)
                if _clear_of_clock(reset_ns) and _clear_of_clock(signal_ns):
                    break
            else:
                raise ModelError(f"logic vectors: no {case} input of conversion {index} "
                                 f"clear of the clock in {DRAWS} draws")

            if result.reset.overflow:
                seen.add("reset_overflow")
            elif result.signal.overflow:
                seen.add("signal_overflow")
            if result.early:
                seen.add("above_reset" if result.signal_edge_ns == 0.0 else "early")
            seen.add(f"window {window}")
            lines.append(f"column {column} reset_ns {_text(reset_ns)} signal_ns {_text(signal_ns)} "
                         f"code {result.code} overflow {int(result.overflow)} early {int(result.early)}")

    wanted = {"window 0", "window 1", "early", "above_reset", "signal_overflow", "reset_overflow"}
    if wanted - seen:
        raise ModelError("logic vectors: no " + ", ".join(sorted(wanted - seen)))
    Path(path).write_text("\n".join(lines) + "\n")
