# ==============================================================================
# test_measure.py
# Known answers for the ramp and conversion measurements
# ==============================================================================

import numpy as np
import pytest

from kolumn import measure, trim


def ramp(slope=58.59e3, bow=0.0, points=4001):
    time = np.linspace(0, 12e-6, points)
    value = slope * time + bow * (time / time[-1]) ** 2
    return time, value


# slope fit
def test_slope_fit_known_line():
    time, value = ramp()
    assert measure.slope_fit(time, value, 0.05, 0.55) == pytest.approx(58.59e3, rel=1e-6)


def test_slope_fit_sees_a_doubled_slope():
    time, value = ramp(slope=2 * 58.59e3)
    assert measure.slope_fit(time, value, 0.05, 0.55) == pytest.approx(2 * 58.59e3, rel=1e-6)


def test_slope_fit_missing_level_raises():
    time, value = ramp()
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.slope_fit(time, value, 0.05, 2.0)


def test_slope_error_sign():
    assert measure.slope_error_pct(1.01 * measure.SLOPE_TARGET) == pytest.approx(1.0)
    assert measure.slope_error_pct(0.99 * measure.SLOPE_TARGET) == pytest.approx(-1.0)


# best-fit INL
def test_inl_of_a_parabola():
    index = np.arange(1024)
    levels = index + 8.0 * (index / 1023.0) ** 2
    # the least-squares line misses a parabola of height h by h/6 at its ends
    assert measure.best_fit_inl(levels) == pytest.approx(8.0 / 6.0, rel=0.02)


def test_inl_of_a_line_is_zero():
    assert measure.best_fit_inl(0.3 + 0.5 * np.arange(100)) == pytest.approx(0.0, abs=1e-9)


def test_inl_garbled_raises():
    with pytest.raises(measure.MeasureError):
        measure.best_fit_inl([0.0, float("nan"), 2.0])
    with pytest.raises(measure.MeasureError):
        measure.best_fit_inl([])


def test_sample_counts_interpolates():
    time, value = ramp()
    samples = measure.sample_counts(time, value, 1e-6, 10)
    assert samples[3] == pytest.approx(58.59e3 * 1.03e-6, rel=1e-6)


# expected code and worst value
def test_expected_code_by_hand():
    # 18.75 mV at the pixel output, C_C/C_R = 2, 0.5859 mV per count: 64 codes
    code = measure.expected_code(18.75e-3, 2.0, 58.59375e3)
    assert code == pytest.approx(64.0, rel=1e-6)
    assert measure.expected_code(-18.75e-3, 2.0, 58.59375e3) == pytest.approx(-64.0, rel=1e-6)


def test_slope_five_percent_low_shows_as_code_error():
    # a column step worth 64 codes converted on a ramp 5 % slow reads 64/0.95
    slope = 58.59375e3
    step = 64 * slope * measure.COUNT_S / 2.0
    converted = measure.expected_code(step, 2.0, 0.95 * slope)
    error = converted - measure.expected_code(step, 2.0, slope)
    assert error == pytest.approx(64 / 0.95 - 64, rel=1e-9)
    assert error == pytest.approx(3.37, abs=0.01)


def test_expected_code_garbled_raises():
    for step, ratio, slope in ((float("nan"), 2.0, 58.6e3), (18e-3, 2.0, -58.6e3),
                               (18e-3, 0.0, 58.6e3), ("oops", 2.0, 58.6e3),
                               (18e-3, 2.0, float("inf")), (None, 2.0, 58.6e3)):
        with pytest.raises(measure.MeasureError):
            measure.expected_code(step, ratio, slope)


def test_edge_conversion_by_hand():
    # reset edge 25 counts into its window, signal edge 89 counts into its own
    counts = measure.edge_conversion(1.48e-6, 1.73e-6, 3.08e-6, 3.97e-6)
    assert counts == pytest.approx(64.0, rel=1e-9)
    # an edge in the lead-in, before its window opens, counts negative
    assert measure.edge_conversion(0.0, -5e-8, 1e-6, 1e-6) == pytest.approx(5.0, rel=1e-9)


def test_edge_conversion_garbled_raises():
    with pytest.raises(measure.MeasureError):
        measure.edge_conversion(0.0, float("nan"), 1e-6, 1.2e-6)
    with pytest.raises(measure.MeasureError, match="after the reset window"):
        measure.edge_conversion(2e-6, 2.2e-6, 1e-6, 1.2e-6)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -1.5, 1.0]) == -1.5
    assert measure.worst([1.0, -1.5, 0.5]) == -1.5
    assert measure.worst([-0.2, 0.7]) == 0.7
    assert measure.worst([0.7, -0.2]) == 0.7


def test_worst_empty_raises():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.read_wrdata(path)


# trim search
def test_choose_code_nearest_in_both_orders():
    assert trim.choose_code({17: 58437.5, 18: 58750.0}, 58593.75 + 10) == 18
    assert trim.choose_code({18: 58750.0, 17: 58437.5}, 58593.75 - 10) == 17


def test_choose_code_tie_takes_lower():
    assert trim.choose_code({18: 2.0, 17: 0.0}, 1.0) == 17


def test_parse_trials_and_garbled():
    text = "noise\ntrim_trial 31 62812.5\ntrim_trial 15 5.78e4\n"
    assert trim.parse_trials(text) == {31: 62812.5, 15: 57800.0}
    with pytest.raises(trim.TrimError):
        trim.parse_trials("nothing here\n")
    with pytest.raises(trim.TrimError):
        trim.parse_trials("trim_trial 12 -5\n")


def test_bit_params():
    assert trim.bit_params(37) == {"trim_bit0": 1, "trim_bit1": 0, "trim_bit2": 1,
                                   "trim_bit3": 0, "trim_bit4": 0, "trim_bit5": 1}
    with pytest.raises(trim.TrimError):
        trim.bit_params(64)


def test_check_bracketed_in_both_directions():
    trim.check_bracketed({41: 58525.2, 42: 58800.3}, 41, 58593.75)
    trim.check_bracketed({41: 58525.2, 42: 58800.3}, 42, 58700.0)
    with pytest.raises(trim.TrimError, match="not measured"):
        trim.check_bracketed({41: 58525.2}, 41, 58593.75)
    with pytest.raises(trim.TrimError, match="same side"):
        trim.check_bracketed({41: 58525.2, 42: 58550.0}, 41, 58593.75)


def test_check_bracketed_end_codes():
    trim.check_bracketed({63: 50000.0}, 63, 58593.75)
    trim.check_bracketed({0: 70000.0}, 0, 58593.75)
