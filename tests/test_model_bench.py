# ==============================================================================
# test_model_bench.py
# Known answers for the model bench's measurements
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import conversion  # noqa: E402
from kolumn import measure, model  # noqa: E402

# loaded under its own name, apart from kolumn.model
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

COUNT   = measure.COUNT_S
START   = 1.52e-6
SLOPE   = 58.59375e3
VDD     = 1.8


def straight():
    """A straight ramp at the nominal slope whose reset edge lands mid-count 12."""
    lsb_mv = SLOPE * COUNT * 1e3
    return model.parameters_from_values({
        "source": "test values", "trim_code": 32, "slope_table_v_per_ms": [SLOPE * 1e-3] * 64,
        "ramp_start_mv": 15 * lsb_mv, "ramp_inl_lsb": [0.0] * model.INL_POINTS,
        "slope_change_pct": 0.0, "pixel_gain": 0.89, "gain_droop_per_v": 0.0,
        "delay_counts": model.LEAD_IN - 7.5,
        "trip_offset_mv": 5 * lsb_mv})


def write_columns(path, time, *waves):
    rows = np.column_stack([column for wave in waves for column in (time, wave)])
    np.savetxt(path, rows)


# ------------------------------------------------------------------------------
# Ramp line and slope table
# ------------------------------------------------------------------------------

def ramp_wave(bump=0.0):
    time = np.arange(0.0, START + 1100 * COUNT, 2e-9)
    value = np.where(time < START, -2e-3, -2e-3 + SLOPE * (time - START))
    counts = (time - START) / COUNT - bench.LEAD_IN
    return time, value + bump * SLOPE * COUNT * np.exp(-0.5 * ((counts - 500) / 10) ** 2)


# a straight ramp has its own slope, its start level and no profile
def test_window_line_of_a_straight_ramp():
    slope, start, profile = bench.window_line(*ramp_wave(), start=START)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert start == pytest.approx(-2e-3, abs=1e-9)
    assert profile.size == measure.FULL_COUNTS and np.max(np.abs(profile)) < 1e-6


# a one-LSB bump shows in the profile where it sits
def test_window_line_profile_holds_a_bump():
    _, _, profile = bench.window_line(*ramp_wave(bump=1.0), start=START)
    assert int(np.argmax(profile)) == 500
    assert profile[500] - np.median(profile) == pytest.approx(1.0, abs=0.01)


def test_window_line_of_a_short_run_raises():
    time, value = ramp_wave()
    keep = time < START + 500 * COUNT
    with pytest.raises(measure.MeasureError, match="outside"):
        bench.window_line(time[keep], value[keep], start=START)


def test_slope_table_is_straight_between_measured_codes():
    table = bench.slope_table({0: 46.0, 32: 58.0, 35: 59.2, 63: 69.0})
    assert table.size == 64
    assert table[16] == pytest.approx(52.0)
    assert (table[32], table[35], table[63]) == (58.0, 59.2, 69.0)
    assert table[49] == pytest.approx(59.2 + 14 * (69.0 - 59.2) / 28)


@pytest.mark.parametrize("measured, message", [
    ({0: 46.0, 32: 58.0}, "must be measured"),
    ({32: 58.0, 63: 69.0}, "must be measured"),
    ({}, "must be measured"),
    ({0: 46.0, 32: -58.0, 63: 69.0}, "not a positive"),
    ({0: 46.0, 32: float("nan"), 63: 69.0}, "not a positive"),
])
def test_slope_table_without_its_codes_raises(measured, message):
    with pytest.raises(measure.MeasureError, match=message):
        bench.slope_table(measured)


def test_law_residual_of_a_straight_law_and_a_bent_one():
    law = {code: 0.36 * (129 + code) for code in (0, 16, 32, 48, 63)}
    assert bench.law_residual_pct(law) == pytest.approx(0.0, abs=1e-9)
    law[32] *= 1.01
    assert bench.law_residual_pct(law) > 0.5


# ------------------------------------------------------------------------------
# Reset decision
# ------------------------------------------------------------------------------

def decision_waves(fall=2e-3, trip=1e-3, delay=25, cmp_high=False):
    """A column falling by fall after auto-zero, crossing trip past the ramp's
    auto-zero level plus twice that fall, and deciding delay counts later."""
    time = np.arange(0.0, START + 200 * COUNT, 0.5e-9)
    az_off = 1.08e-6
    ramp = np.where(time < START, 18e-3, 18e-3 + SLOPE * (time - START))
    cross = START + (trip + 2 * fall) / SLOPE
    waves = {
        "ramp": ramp,
        "az":   np.where((time > 100e-9) & (time < az_off), VDD, 0.0),
        "col":  np.where(time < az_off + 100e-9, 1.077, 1.077 - fall),
        "fd":   np.full(time.size, 1.7726),
        "vin":  0.7 + (time - cross) * SLOPE / 3,
        "cmp":  np.where((time > cross + delay * COUNT) | cmp_high, VDD, 0.0),
    }
    waves["vin"][time < START] = 0.69
    waves["vin"][time < az_off] = 0.7
    return time, waves


def test_reset_decision_known_answers():
    found = bench.reset_decision(*decision_waves(), VDD, start=START)
    assert found["delay"] == pytest.approx(25.0, abs=0.06)
    assert found["trip"] == pytest.approx(1e-3, abs=1e-6)
    assert found["ramp_az"] == pytest.approx(18e-3)
    assert found["fd_az"] == pytest.approx(1.7726)


def test_reset_decision_without_an_edge_raises():
    time, waves = decision_waves()
    waves["cmp"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="reset decision"):
        bench.reset_decision(time, waves, VDD, start=START)


def test_reset_decision_high_at_the_start_raises():
    with pytest.raises(measure.MeasureError, match="cmp is high"):
        bench.reset_decision(*decision_waves(cmp_high=True), VDD, start=START)


# ------------------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------------------

def test_follower_law_of_a_straight_and_a_bent_transfer(tmp_path):
    fd = np.arange(1.85, 1.3495, -0.005)
    write_columns(tmp_path / "straight.txt", fd, 0.9 * fd - 0.5)
    write_columns(tmp_path / "bent.txt", fd, 0.9 * fd - 0.5 + 0.02 * (1.8 - fd) ** 2)
    gain, droop = bench.follower_law(tmp_path / "straight.txt", 1.77, 0.35)
    assert gain == pytest.approx(0.9) and droop == pytest.approx(0.0, abs=1e-9)
    # below 1.77 V the column falls by 0.8988 f - 0.02 f^2
    gain, droop = bench.follower_law(tmp_path / "bent.txt", 1.77, 0.35)
    assert gain == pytest.approx(0.8988, abs=1e-6)
    assert droop == pytest.approx(0.04 / 0.8988, abs=1e-6)


@pytest.mark.parametrize("fd_reset", [1.66, 1.86])
def test_follower_law_outside_the_sweep_raises(tmp_path, fd_reset):
    fd = np.arange(1.85, 1.2995, -0.005)
    write_columns(tmp_path / "short.txt", fd, 0.9 * fd)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        bench.follower_law(tmp_path / "short.txt", fd_reset, 0.4)


def test_follower_law_from_a_garbled_or_missing_file_raises(tmp_path):
    (tmp_path / "garbled.txt").write_text("1.8 1.1\n1.79 no-convergence\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        bench.follower_law(tmp_path / "garbled.txt", 1.77, 0.35)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bench.follower_law(tmp_path / "absent.txt", 1.77, 0.35)


# ------------------------------------------------------------------------------
# Inputs at the decisions
# ------------------------------------------------------------------------------

def conversion_waves(path, droop_v_per_count=1e-6, step=10e-3):
    """One short cycle: fd drooping steadily and stepping at the transfer; vin
    back at its auto-zero level 30 counts into each lead-in, the signal edge
    25 counts after its crossing."""
    windows = (0,)
    at = [conversion.count_time(count, 0, windows) for count in range(conversion.CYCLE_COUNTS[0] + 1)]
    time = np.arange(at[0], at[-1], 0.5e-9)
    counts = (time - at[0]) / COUNT
    reset_cross = conversion.RESET_OPEN - bench.LEAD_IN + 30
    signal_cross = conversion.SIGNAL_OPEN - bench.LEAD_IN + 30
    fd = 1.77 - droop_v_per_count * counts - np.where(counts > conversion.TRANSFER_COUNT + 10, step, 0.0)
    vin = np.full(time.size, 0.69)
    for cross in (reset_cross, signal_cross):
        near = (counts > cross - 30) & (counts < cross + 30)
        vin[near] = 0.7 + 1e-3 * (counts[near] - cross)
    vin[counts < 100] = 0.7
    az = np.where(counts < 100, VDD, 0.0)
    reset_window = np.where((counts >= conversion.RESET_OPEN) & (counts < conversion.TRANSFER_COUNT), VDD, 0.0)
    signal_window = np.where((counts >= conversion.SIGNAL_OPEN) & (counts < conversion.SIGNAL_CLOSE[0]), VDD, 0.0)
    cmp = np.where(counts > signal_cross + 25, VDD, 0.0)
    write_columns(path, time, cmp, np.full(time.size, 1.0), fd, vin, az, reset_window, signal_window)
    return windows, reset_cross, signal_cross


def test_decision_inputs_read_fd_at_the_crossings(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    windows, reset_cross, signal_cross = conversion_waves(folder / "wave.txt")
    (found,) = bench.decision_inputs(folder, windows, VDD, first=0)
    sample = 100 - bench.AZ_READ / COUNT
    assert found["fd_droop"] == pytest.approx(1e-6 * (reset_cross - sample), abs=1e-7)
    assert found["fd_step"] == pytest.approx(10e-3 + 1e-6 * (signal_cross - reset_cross), abs=1e-7)
    assert found["signal_delay"] == pytest.approx(25.0, abs=0.06)


def test_decision_inputs_without_a_wave_file_raise(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bench.decision_inputs(tmp_path, (0, 0), VDD)


# ------------------------------------------------------------------------------
# Model words and plans
# ------------------------------------------------------------------------------

# an edge 0.8 of a count in moves to the next count on a grid 3.5 ns ahead
def test_model_word_on_the_logic_grid():
    parameters = straight()
    fd_step = model.input_for_code(parameters, 64.3)
    result, code, overflow, early = bench.model_word(parameters, fd_step, 0)
    assert (result.code, code, overflow, early) == (64, 64, False, False)
    _, code, _, _ = bench.model_word(parameters, fd_step, 0, lead_ns=3.5)
    assert code == 65


def test_plans_keep_a_short_warm_up():
    assert bench.plan(12, 12, 0) == ((0, 0, 0), (12, 12, 12), (12, 12, 12))
    assert bench.plan(500, 0, 1) == ((0, 1), (0, 500), (0, 0))


def test_transfer_file_holds_every_code(tmp_path):
    _, transfer = model.converter_inl_lsb(straight())
    bench.write_transfer(tmp_path / "transfer.csv", transfer)
    lines = (tmp_path / "transfer.csv").read_text().splitlines()
    assert lines[0] == "code,input_mv,deviation_lsb"
    assert len(lines) == transfer.codes.size + 1
    assert lines[1].split(",")[0] == str(transfer.codes[0])
