# ==============================================================================
# measure.py
# Ramp slope, linearity and conversion measurements
# ==============================================================================

import math

import numpy as np

COUNT_S      = 10e-9
RAMP_SPAN_V  = 0.6
FULL_COUNTS  = 1024
SLOPE_TARGET = RAMP_SPAN_V / (FULL_COUNTS * COUNT_S)    # 58.59 V/ms


class MeasureError(ValueError):
    pass


def _waveform(time, value, least=3):
    time  = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError("waveform: time and value differ in shape")
    if time.size < least:
        raise MeasureError(f"waveform: {time.size} points, at least {least} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform: time must rise")
    return time, value


def read_wrdata(path, columns=2):
    """Columns of an ngspice wrdata file (time, value[, time, value ...])."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] < columns:
        raise MeasureError(f"{path} has fewer than {columns} columns")
    return rows


# ------------------------------------------------------------------------------
# Slope and linearity
# ------------------------------------------------------------------------------

def crossing_time(time, value, level, start=0.0):
    """First time after start at which the waveform rises through level."""
    time, value = _waveform(time, value, least=2)
    after = time >= start
    t, v  = time[after], value[after]
    above = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if above.size == 0:
        raise MeasureError(f"waveform never rises through {level:g} after {start:g} s")
    i = int(above[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def slope_fit(time, value, low, high, start=0.0):
    """Least-squares slope of a rising waveform between two levels, V/s."""
    time, value = _waveform(time, value)
    if not high > low:
        raise MeasureError("slope fit: the upper level must exceed the lower")
    t_low  = crossing_time(time, value, low, start)
    t_high = crossing_time(time, value, high, start=t_low)
    inside = (time >= t_low) & (time <= t_high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("slope fit: fewer than 3 points between the levels")
    slope, _ = np.polyfit(time[inside], value[inside], 1)
    return float(slope)


def sample_counts(time, value, start, counts, count_s=COUNT_S):
    """The waveform at each count from start, by linear interpolation."""
    time, value = _waveform(time, value)
    instants = start + count_s * np.arange(counts)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling: the counts run outside the waveform")
    return np.interp(instants, time, value)


def best_fit_inl(levels):
    """Largest deviation from the least-squares line, in steps of that line."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError("INL: at least 3 levels needed")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("INL: a level is not finite")
    index = np.arange(levels.size)
    step, offset = np.polyfit(index, levels, 1)
    if not step > 0:
        raise MeasureError("INL: the levels do not rise")
    return float(np.max(np.abs(levels - (offset + step * index))) / step)


def slope_error_pct(slope, target=SLOPE_TARGET):
    if not (slope > 0 and target > 0):
        raise MeasureError("slope error: slopes must be positive")
    return 100.0 * (slope / target - 1.0)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def _finite(*values):
    try:
        return all(math.isfinite(float(value)) for value in values)
    except (TypeError, ValueError):
        return False


def expected_code(pixel_step, coupling_ratio, slope, count_s=COUNT_S):
    """Code of a pixel-output step: step * C_C/C_R / (slope * count).

    The step is the settled column level before the reset conversion less the
    one before the signal conversion, and the slope is the trim search's own,
    so nothing of the conversion being judged enters the answer.
    """
    if not _finite(pixel_step, coupling_ratio, slope, count_s):
        raise MeasureError("expected code: an input is not a finite number")
    if not (coupling_ratio > 0 and slope > 0 and count_s > 0):
        raise MeasureError("expected code: ratio, slope and count must be positive")
    return float(pixel_step) * coupling_ratio / (slope * count_s)


def edge_conversion(reset_open, reset_edge, signal_open, signal_edge, count_s=COUNT_S):
    """Digital CDS of the comparator's edge times, in counts, free of quantization."""
    if not _finite(reset_open, reset_edge, signal_open, signal_edge, count_s) or not count_s > 0:
        raise MeasureError("edge conversion: an instant is not a finite number")
    if not signal_open > reset_open:
        raise MeasureError("edge conversion: the signal window must open after the reset window")
    return ((signal_edge - signal_open) - (reset_edge - reset_open)) / count_s


def worst(values):
    """The value furthest from zero, sign kept; the first of equals wins."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("worst: no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("worst: a value is not finite")
    return max(values, key=abs)
