# ==============================================================================
# offset.py
# Column offset after auto-zero in the array
# ==============================================================================

"""The trim search for the sample, then one auto-zero and reset conversion of
the column and the array at the chosen code. The offset is the ramp's travel
between auto-zero and the column's decision, referred to the pixel output
through C_R/C_C = 1/2.
"""

import benchlib
from benchlib import measure, spice

WINDOW      = 64
AZ_SAMPLE   = benchlib.AZ_OFF - 5e-9      # 5 ns before az falls
WINDOW_OPEN = benchlib.RAMP_START + benchlib.LEAD_IN * measure.COUNT_S
STOP        = WINDOW_OPEN + (WINDOW + 10) * measure.COUNT_S
# 3 ns steps read the offset of a tt sample 0.03 mV from 0.5 ns steps
MAX_STEP    = 3e-9


def offset_deck(env, code):
    return f"""offset, {env.corner}
{env.header.read_text()}
{benchlib.PRECISION}{benchlib.models(env)}
{benchlib.ramp_fixture(code=code)}
.save v(ramp_far) v(cmp) {benchlib.ARRAY_SAVES}
.control
tran 0.5n {STOP:.6g} 0 {MAX_STEP:.3g}
{benchlib.array_check_tran()}
meas tran ramp_az   find v(ramp_far) at={AZ_SAMPLE:.6g}
meas tran t_trip    when v(cmp) = {env.vdd / 2!r} rise=1 from={benchlib.RAMP_START:.6g}
meas tran ramp_trip find v(ramp_far) at=t_trip
echo value ramp_az $&ramp_az
echo value t_trip $&t_trip
echo value ramp_trip $&ramp_trip
.endc
.end
"""


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    log = spice.run(offset_deck(env, code), env.folder, "offset")
    benchlib.check_array(log, "offset", benchlib.mismatch_on(env))
    ramp_az, t_trip, ramp_trip = spice.require(spice.values(log, "value"),
                                               ["ramp_az", "t_trip", "ramp_trip"], "offset")
    if not WINDOW_OPEN - benchlib.LEAD_IN * measure.COUNT_S < t_trip < STOP:
        raise spice.SimulationError(f"offset: the column decided at {t_trip:.4g} s, outside the conversion")
    spice.print_figure("trim_code", code)
    spice.print_figure("pixel_offset_mv", 500.0 * (ramp_trip - ramp_az))
    spice.print_figure("reset_crossing_counts", (t_trip - WINDOW_OPEN) / measure.COUNT_S)


if __name__ == "__main__":
    benchlib.run_bench("offset", main)
