# ==============================================================================
# model_parameters.py
# Writes the model's test parameter set
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kolumn import measure, model, trim  # noqa: E402

DEFAULT = Path(__file__).resolve().parent / "model_parameters.json"
SOURCE  = "test values written by tests/cases/model_parameters.py, not measurements"

# Values near the column's own, set by hand
TRIM_CODE      = 32
TRIM_BASE      = 129      # units below code 0, a step of 1/161
RAMP_START     = 22.0     # counts of ramp travel up to the auto-zero level
TRIP_OFFSET    = 9.0      # counts
INL_PEAK       = 0.45     # LSB, a bow
SLOPE_CHANGE   = 0.066    # %
PIXEL_GAIN     = 0.892
GAIN_DROOP     = 0.0      # 1/V, a straight follower
DELAY          = 25.3     # counts


def values():
    nominal = measure.SLOPE_TARGET * 1e-3
    lsb_mv = nominal * measure.COUNT_S * 1e6
    slopes = [nominal * (TRIM_BASE + code) / (TRIM_BASE + TRIM_CODE) for code in range(trim.TRIM_CODES)]

    # a bow less its best-fit line
    index = np.arange(model.INL_POINTS)
    bow = np.sin(np.pi * index / index[-1])
    bow -= np.polyval(np.polyfit(index, bow, 1), index)
    inl = INL_PEAK * bow / np.max(np.abs(bow))

    return {
        "source":               SOURCE,
        "trim_code":            TRIM_CODE,
        "slope_table_v_per_ms": [round(slope, 6) for slope in slopes],
        "ramp_start_mv":        round(RAMP_START * lsb_mv, 4),
        "ramp_inl_lsb":         [round(float(value), 4) for value in inl],
        "slope_change_pct":     SLOPE_CHANGE,
        "pixel_gain":           PIXEL_GAIN,
        "gain_droop_per_v":     GAIN_DROOP,
        "delay_counts":         DELAY,
        "trip_offset_mv":       round(TRIP_OFFSET * lsb_mv, 4),
    }


if __name__ == "__main__":
    model.write_parameters(sys.argv[1] if len(sys.argv) > 1 else DEFAULT, values())
