# ==============================================================================
# ramp_trim.py
# Ramp slope at the trim extremes in the array
# ==============================================================================

import benchlib
from benchlib import measure, spice, trim

CODES = (0, trim.MID_CODE, trim.TRIM_CODES - 1)
# code 0 at slow capacitors runs near 60 % of the target slope
STOP  = benchlib.RAMP_START + (benchlib.SEARCH_HIGH + 0.05) / (0.55 * measure.SLOPE_TARGET)


def trim_deck(env):
    runs = []
    for code in CODES:
        bits = "\n".join(f"alterparam {name} = {value}" for name, value in trim.bit_params(code).items())
        runs.append(f"{bits}\nreset\n{benchlib.ramp_tran(STOP)}\nwrdata code{code}.txt v(ramp_far)")
    return f"""ramp slope at the trim extremes, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.ramp_fixture()}
.save v(ramp_far) {benchlib.ARRAY_SAVES}
.control
{chr(10).join(runs)}
{benchlib.array_check_tran()}
.endc
.end
"""


def main():
    env = spice.Environment()
    log = spice.run(trim_deck(env), env.folder, "trim")
    benchlib.check_array(log, "trim", benchlib.mismatch_on(env))
    slopes = {}
    for code in CODES:
        rows = measure.read_wrdata(env.folder / f"code{code}.txt")
        slopes[code] = measure.slope_fit(rows[:, 0], rows[:, 1], benchlib.SEARCH_LOW, benchlib.SEARCH_HIGH,
                               benchlib.RAMP_START)
        spice.print_figure(f"slope_code{code}_v_per_ms", slopes[code] * 1e-3)
    low, mid, high = (slopes[code] for code in CODES)
    spice.print_figure("range_up_pct", 100.0 * (high / mid - 1.0))
    spice.print_figure("range_down_pct", 100.0 * (1.0 - low / mid))


if __name__ == "__main__":
    benchlib.run_bench("ramp_trim", main)
