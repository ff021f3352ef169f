# ==============================================================================
# test_crossings.py
# Known answers for the crossing runs' sample statistics
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

SAMPLES = """# ss_cold_sample_1
trim_code = 30
pixel_offset_mv = 1.0
# ss_cold_sample_2
trim_code = 31
pixel_offset_mv = 3.0
# ss_cold_sample_3
trim_code = 30
pixel_offset_mv = 2.0
"""


# mean and sample sigma of each figure
def test_sample_statistics_known_answer():
    lines = crossings.sample_statistics(SAMPLES)
    offset = next(line for line in lines if "pixel_offset_mv" in line)
    assert "3 values, mean 2, sigma 1, from 1 to 3" in offset


# a figure that is not a number fails
def test_sample_statistics_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.sample_statistics(SAMPLES + "pixel_offset_mv = high\n")


# the passive swap changes every resistor and capacitor model line
def test_swap_passives_known_answer():
    header = "\n".join([".include parameters_res_nom.spice", ".include parameters_cap_nom.spice",
                        ".include rescap/res_typical__cap_typical.spice",
                        ".include rescap/res_typical__cap_typical__lin.spice"])
    swapped = crossings.swap_passives(header, "high")
    assert "parameters_res_high" in swapped and "parameters_cap_high" in swapped
    assert "res_high__cap_high.spice" in swapped and "res_high__cap_high__lin.spice" in swapped
    with pytest.raises(RuntimeError):
        crossings.swap_passives(".include models_fet.spice", "low")
