# ==============================================================================
# test_model.py
# Known answers for the behavioural model
# ==============================================================================

import dataclasses
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kolumn import model

CASES      = Path(__file__).resolve().parent / "cases"
PARAMETERS = CASES / "model_parameters.json"
OPEN_NS    = model.LEAD_IN * model.COUNT_NS
NOMINAL    = 58.59375    # V/ms, 0.5859375 mV per count


def values(**changes):
    found = json.loads(PARAMETERS.read_text())
    found.update(changes)
    return found


def straight(**changes):
    """The test set on a straight ramp at the nominal slope, without the array's slope change.

    The trip point is 20 counts of travel from the ramp's start, so the reset
    edge lands in the middle of count 12 of its window.
    """
    lsb_mv = NOMINAL * 1e-2
    fixed = {"slope_table_v_per_ms": [NOMINAL] * 64, "trim_code": 32,
             "ramp_inl_lsb": [0.0] * model.INL_POINTS, "slope_change_pct": 0.0,
             "ramp_start_mv": 15 * lsb_mv, "trip_offset_mv": 5 * lsb_mv,
             "delay_counts": model.LEAD_IN - 7.5}
    fixed.update(changes)
    return model.parameters_from_values(values(**fixed))


def scaled(parameters, factor):
    return dataclasses.replace(parameters, slopes=factor * parameters.slopes)


# ------------------------------------------------------------------------------
# Conversion scale
# ------------------------------------------------------------------------------

def test_timing_from_the_rtl():
    assert model.RESET_WINDOW == 64
    assert model.SIGNAL_WINDOWS == {0: 128, 1: 1024}


def test_timing_without_a_parameter_raises(tmp_path):
    rtl = tmp_path / "timing_generator.sv"
    rtl.write_text("parameter int RESET_WINDOW = 64,\nparameter int TRANSFER = 50,\n")
    with pytest.raises(model.ModelError, match="LEAD_IN"):
        model.read_timing(rtl)


def test_coupling_of_two_gives_64_codes_for_18_75_mv():
    # 18.75 mV at the pixel output, ramp travel 2 x 18.75 mV at 0.5859375 mV per count
    parameters = straight()
    fd_step = 18.75e-3 / parameters.pixel_gain
    result = model.convert(parameters, fd_step)
    assert model.ideal_code(parameters, fd_step) == pytest.approx(64.0, rel=1e-9)
    assert result.edge_counts == pytest.approx(64.0, abs=1e-9)
    assert (result.reset.count, result.signal.count, result.code) == (12, 76, 64)
    assert not result.overflow and not result.early


def test_dark_input_reads_zero_with_the_reset_crossing_in_its_window():
    result = model.convert(straight(), 0.0)
    assert result.reset_edge_ns == pytest.approx(OPEN_NS + 125.0)
    assert result.code == 0


@pytest.mark.parametrize("factor, expected", [(0.99, 909), (1.01, 891)])
def test_slope_one_percent_off_moves_900_codes_by_9(factor, expected):
    parameters = straight()
    fd_step = model.input_for_code(parameters, 900)
    assert model.convert(parameters, fd_step, 1).code == 900
    assert model.convert(scaled(parameters, factor), fd_step, 1).code == expected


def test_gain_droop_known_answer():
    # a gain falling 4 % per volt: a 0.3 V fall gives 0.9 (0.3 - 0.02 x 0.09)
    parameters = straight(pixel_gain=0.9, gain_droop_per_v=0.04)
    assert model.column_drop(parameters, 0.3) == pytest.approx(0.9 * (0.3 - 0.0018))
    assert model.fd_for_column(parameters, model.column_drop(parameters, 0.3)) == pytest.approx(0.3)
    flat = straight(pixel_gain=0.9)
    fd_step = model.input_for_code(flat, 900)
    # the code falls by the share of the droop: 900 x 0.02 x fd_step
    assert model.ideal_code(parameters, fd_step) == pytest.approx(900 * (1 - 0.02 * fd_step), rel=1e-9)
    assert model.ideal_code(parameters, model.input_for_code(parameters, 900)) == pytest.approx(900)


@pytest.mark.parametrize("droop", [1.0, -1.5, "0.01"])
def test_gain_droop_garbled_raises(droop):
    with pytest.raises(model.ModelError, match="gain_droop_per_v"):
        straight(gain_droop_per_v=droop)


def test_gain_scales_the_code():
    parameters = straight()
    fd_step = model.input_for_code(parameters, 64)
    halved = straight(pixel_gain=parameters.pixel_gain / 2)
    assert model.convert(halved, fd_step).edge_counts == pytest.approx(32.0, abs=1e-9)


def test_trim_code_selects_its_slope():
    table = [NOMINAL * (129 + code) / 161 for code in range(64)]
    parameters = straight(slope_table_v_per_ms=table)
    fd_step = model.input_for_code(parameters, 700)
    assert model.convert(parameters, fd_step, 1, code=0).edge_counts == pytest.approx(700 * 161 / 129, rel=1e-9)
    with pytest.raises(model.ModelError, match="trim code 64"):
        model.convert(parameters, fd_step, 1, code=64)


# ------------------------------------------------------------------------------
# Array slope change
# ------------------------------------------------------------------------------

def test_flat_row_converts_on_the_undecided_slope():
    parameters = straight(slope_change_pct=1.0)
    fd_step = model.input_for_code(parameters, 900)
    assert model.convert(parameters, fd_step, 1).edge_counts == pytest.approx(909.0, rel=1e-9)


def test_dark_row_switches_the_slope_at_its_own_edge():
    # the row's edge comes one delay after the reset-level crossing, and the
    # rest of the travel runs at the decided slope: 900 + D c / (1 + c)
    parameters = straight(slope_change_pct=1.0)
    fd_step = model.input_for_code(parameters, 900)
    result = model.convert(parameters, fd_step, 1, row_step=0.0)
    assert result.edge_counts == pytest.approx(900 + parameters.delay * 0.01 / 1.01, rel=1e-9)


def test_column_darker_than_its_row_sees_no_change():
    parameters = straight(slope_change_pct=1.0)
    result = model.convert(parameters, 0.0, 0, row_step=model.input_for_code(parameters, 64))
    assert result.edge_counts == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Gray counter
# ------------------------------------------------------------------------------

def decode_misses(to_gray, to_binary):
    """Counts that do not decode to themselves, and steps that change more than one bit."""
    misses = [count for count in range(1024) if to_binary(to_gray(count)) != count]
    steps = [count for count in range(1023) if bin(to_gray(count) ^ to_gray(count + 1)).count("1") != 1]
    return misses + steps


def swap_low_bits(value):
    return (value & ~0b11) | ((value & 1) << 1) | ((value >> 1) & 1)


def test_gray_counter_decodes_every_count():
    assert model.binary_to_gray(5) == 0b111
    assert model.gray_to_binary(0b1000000000) == 1023
    assert decode_misses(model.binary_to_gray, model.gray_to_binary) == []


def test_swapped_gray_bit_fails_the_decode_test():
    assert decode_misses(lambda count: swap_low_bits(model.binary_to_gray(count)), model.gray_to_binary)
    assert decode_misses(model.binary_to_gray, lambda gray: model.gray_to_binary(swap_low_bits(gray)))


# ------------------------------------------------------------------------------
# Capture rules
# ------------------------------------------------------------------------------

def test_edge_inside_a_window_reads_its_count():
    assert model.capture(OPEN_NS + 125.0, 64) == model.Capture(12, False, False)
    assert model.capture(OPEN_NS + 12.0, 64) == model.Capture(1, False, False)
    assert model.capture(OPEN_NS + 1023 * 10 + 5.0, 1024) == model.Capture(1023, False, False)


def test_edge_before_the_first_count_ends_is_early():
    assert model.capture(OPEN_NS - 3.0, 64) == model.Capture(0, False, True)
    assert model.capture(OPEN_NS + 2.0, 64) == model.Capture(0, False, True)
    assert model.capture(0.0, 128) == model.Capture(0, False, True)


@pytest.mark.parametrize("length", [64, 128, 1024])
def test_no_edge_in_a_window_is_full_scale(length):
    assert model.capture(None, length) == model.Capture(length - 1, True, False)
    assert model.capture(OPEN_NS + length * 10 + 2.0, length) == model.Capture(length - 1, True, False)


def test_reset_overflow_pins_the_code():
    signal = model.Capture(40, False, False)
    assert model.readout(model.Capture(63, True, False), signal) == (1023, True, False)
    assert model.readout(model.Capture(63, True, False), model.Capture(0, False, True)) == (1023, True, True)


def test_flags_from_either_window():
    normal_reset, normal_signal = model.Capture(20, False, False), model.Capture(90, False, False)
    assert model.readout(model.Capture(0, False, True), normal_signal) == (90, False, True)
    assert model.readout(normal_reset, model.Capture(0, False, True)) == (-20, False, True)
    assert model.readout(normal_reset, model.Capture(127, True, False)) == (107, True, False)
    assert model.readout(model.Capture(63, True, False), normal_signal) == (1023, True, False)
    assert model.readout(normal_reset, normal_signal) == (70, False, False)


def test_column_above_its_reset_level_is_early():
    parameters = straight()
    result = model.convert(parameters, model.input_for_code(parameters, -64))
    assert result.signal_edge_ns == 0.0
    assert (result.code, result.overflow, result.early) == (-12, False, True)


def test_signal_beyond_full_scale_overflows():
    parameters = straight()
    result = model.convert(parameters, model.input_for_code(parameters, 200))
    assert (result.code, result.overflow, result.early) == (127 - 12, True, False)
    result = model.convert(parameters, model.input_for_code(parameters, 1100), 1)
    assert (result.code, result.overflow, result.early) == (1023 - 12, True, False)


def test_no_reset_edge_reads_1023_with_overflow():
    parameters = straight()
    droop = model.input_for_code(parameters, 80)
    result = model.convert(parameters, 0.0, 1, fd_droop=droop)
    assert result.reset.overflow and not result.signal.overflow
    assert (result.code, result.overflow, result.early) == (1023, True, False)


def test_garbled_input_raises():
    with pytest.raises(model.ModelError, match="fd_step"):
        model.convert(straight(), float("nan"))
    with pytest.raises(model.ModelError, match="window"):
        model.convert(straight(), 0.0, 2)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_loads_as_test_values():
    first = PARAMETERS.read_text().splitlines()[0]
    assert "tests/cases/model_parameters.py" in first and "not measurements" in first
    parameters = model.load_parameters(PARAMETERS)
    assert model.slope(parameters) == pytest.approx(NOMINAL * 1e3, rel=1e-6)
    assert model.slope(parameters, 33) / model.slope(parameters) - 1 == pytest.approx(0.0062, abs=0.0003)


def test_parameter_file_is_the_generator_output(tmp_path):
    written = tmp_path / "parameters.json"
    subprocess.run([sys.executable, str(CASES / "model_parameters.py"), str(written)], check=True, timeout=60)
    assert written.read_text() == PARAMETERS.read_text()


def test_missing_file_raises(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")


def test_file_that_is_not_json_raises(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"pixel_gain": 0.89,')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("key", list(model.KEYS))
def test_missing_key_raises(tmp_path, key):
    found = values()
    del found[key]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(found))
    with pytest.raises(model.ModelError, match=f"key {key} missing"):
        model.load_parameters(path)


GARBLED = [
    ("pixel_gain",           "0.89",                              r"pixel_gain is not"),
    ("pixel_gain",           None,                                r"pixel_gain is not"),
    ("pixel_gain",           -0.89,                               r"pixel_gain is not positive"),
    ("delay_counts",         float("nan"),                        r"delay_counts is not"),
    ("delay_counts",         -1.0,                                r"delay_counts is negative"),
    ("ramp_start_mv",        True,                                r"ramp_start_mv is not"),
    ("trip_offset_mv",       [5.3],                               r"trip_offset_mv is not"),
    ("slope_change_pct",     "0.07 %",                            r"slope_change_pct is not"),
    ("slope_table_v_per_ms", [NOMINAL] * 63,                      r"slope_table_v_per_ms holds 63"),
    ("slope_table_v_per_ms", [NOMINAL] * 31 + [0.0] + [NOMINAL] * 32, r"slope_table_v_per_ms\[31\] is not positive"),
    ("slope_table_v_per_ms", [NOMINAL] * 10 + ["fast"] + [NOMINAL] * 53, r"slope_table_v_per_ms\[10\]"),
    ("slope_table_v_per_ms", NOMINAL,                             r"slope_table_v_per_ms is not a list"),
    ("ramp_inl_lsb",         [0.0] * 1000,                        r"ramp_inl_lsb holds 1000"),
    ("trim_code",            64,                                  r"trim_code 64"),
    ("trim_code",            32.5,                                r"trim_code 32.5"),
    ("source",               "",                                  r"source"),
]


@pytest.mark.parametrize("key, value, message", GARBLED)
def test_garbled_value_raises(tmp_path, key, value, message):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values(**{key: value})))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


def test_unknown_key_raises(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values(pixel_gian=0.89)))
    with pytest.raises(model.ModelError, match="unknown key pixel_gian"):
        model.load_parameters(path)


def test_written_parameters_load_back(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, values(pixel_gain=0.9))
    assert path.read_text().startswith('{"source": ')
    assert model.load_parameters(path).pixel_gain == 0.9
    with pytest.raises(model.ModelError, match="pixel_gain"):
        model.write_parameters(path, values(pixel_gain=0))


# ------------------------------------------------------------------------------
# Full-range transfer
# ------------------------------------------------------------------------------

def bumps(first, second, width=20.0):
    index = np.arange(model.INL_POINTS)
    return list(first * np.exp(-0.5 * ((index - 300) / width) ** 2)
                + second * np.exp(-0.5 * ((index - 700) / width) ** 2))


def test_straight_ramp_has_no_converter_inl():
    inl, transfer = model.converter_inl_lsb(straight())
    assert inl == pytest.approx(0.0, abs=1e-6)
    assert transfer.codes[0] == 1 - 12 and transfer.codes[-1] == 1023 - 12
    assert np.diff(transfer.input_mv) == pytest.approx(NOMINAL * 1e-2 / 2 / straight().pixel_gain, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.8, -0.4), (-0.4, 0.8), (-0.8, 0.4), (0.4, -0.8)])
def test_converter_inl_takes_the_larger_bump_in_either_order(first, second):
    inl, transfer = model.converter_inl_lsb(straight(ramp_inl_lsb=bumps(first, second)))
    assert inl == pytest.approx(0.8, abs=0.05)
    assert np.max(np.abs(transfer.deviation_lsb)) == pytest.approx(inl, rel=1e-9)


def test_ramp_ahead_of_its_line_needs_more_input():
    # a ramp 0.8 LSB high at count 300 of the window is met by the code whose
    # edge comes one delay later, and that code needs a larger step
    parameters = straight(ramp_inl_lsb=bumps(0.8, 0.0))
    _, transfer = model.converter_inl_lsb(parameters)
    peak = int(np.argmax(transfer.deviation_lsb))
    assert transfer.deviation_lsb[peak] > 0.7
    assert transfer.codes[peak] == pytest.approx(300 + parameters.delay - 12, abs=1)


def test_converter_inl_of_the_test_set():
    inl, _ = model.converter_inl_lsb(model.load_parameters(PARAMETERS))
    assert inl == pytest.approx(0.45, abs=0.02)


def test_transfer_levels_are_the_model_code_changes():
    parameters = model.load_parameters(PARAMETERS)
    _, transfer = model.converter_inl_lsb(parameters)
    for index in (0, 40, 500, transfer.codes.size - 1):
        level = transfer.input_mv[index] * 1e-3
        assert model.convert(parameters, level + 1e-7, 1).code == transfer.codes[index]
        assert model.convert(parameters, level - 1e-7, 1).code == transfer.codes[index] - 1


# ------------------------------------------------------------------------------
# Logic bench vectors
# ------------------------------------------------------------------------------

CONVERSION_LINE = re.compile(r"^conversion (\d+) window ([01]) trim (\d+)$")
COLUMN_LINE     = re.compile(r"^column (\d+) reset_ns (none|\d+\.\d+) signal_ns (none|\d+\.\d+) "
                             r"code (-?\d+) overflow ([01]) early ([01])$")


def expected_word(reset_ns, signal_ns, window):
    """The capture rules written out again, from the edge times alone."""
    def window_count(edge, length):
        if edge is not None and edge < OPEN_NS:
            return 0, 0, 1
        if edge is None or edge >= OPEN_NS + 10.0 * length:
            return length - 1, 1, 0
        count = int((edge - OPEN_NS) // 10.0)
        return count, 0, int(count == 0)
    reset = window_count(reset_ns, 64)
    signal = window_count(signal_ns, (128, 1024)[window])
    code = 1023 if reset[1] else signal[0] - reset[0]
    return code, reset[1] | signal[1], reset[2] | signal[2]


def read_vectors(path):
    conversions = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        if match := CONVERSION_LINE.match(line):
            conversions.append((int(match[2]), int(match[3]), []))
            continue
        match = COLUMN_LINE.match(line)
        assert match, f"unparsed line: {line}"
        times = [None if text == "none" else float(text) for text in (match[2], match[3])]
        conversions[-1][2].append((int(match[1]), *times, int(match[4]), int(match[5]), int(match[6])))
    return conversions


def test_vectors_follow_the_format_and_the_capture_rules(tmp_path):
    path = tmp_path / "vectors.txt"
    model.write_logic_vectors(path, model.load_parameters(PARAMETERS), 40, 4, 11)
    conversions = read_vectors(path)
    assert len(conversions) == 40 and {window for window, _, _ in conversions} == {0, 1}

    seen = set()
    for window, trim_code, columns in conversions:
        assert 0 <= trim_code < 64
        assert [column[0] for column in columns] == [0, 1, 2, 3]
        for _, reset_ns, signal_ns, code, overflow, early in columns:
            assert (code, overflow, early) == expected_word(reset_ns, signal_ns, window)
            for edge in (reset_ns, signal_ns):
                if edge:
                    assert 2.0 <= edge % 10.0 <= 8.0
            if code == 1023 and overflow:
                seen.add("reset overflow")
            elif overflow:
                seen.add("signal overflow")
            if signal_ns == 0.0:
                seen.add("above reset")
            elif early:
                seen.add("early")
    assert seen == {"reset overflow", "signal overflow", "above reset", "early"}


def test_vectors_repeat_with_their_seed(tmp_path):
    parameters = model.load_parameters(PARAMETERS)
    paths = [tmp_path / f"vectors{index}.txt" for index in range(3)]
    for path, seed in zip(paths, (5, 5, 6)):
        model.write_logic_vectors(path, parameters, 12, 3, seed)
    assert paths[0].read_text() == paths[1].read_text() != paths[2].read_text()


def test_too_few_vectors_raise(tmp_path):
    with pytest.raises(model.ModelError, match="cannot hold"):
        model.write_logic_vectors(tmp_path / "vectors.txt", model.load_parameters(PARAMETERS), 2, 2, 1)
