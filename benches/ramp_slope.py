# ==============================================================================
# ramp_slope.py
# Trimmed and untrimmed ramp slope in the array
# ==============================================================================

"""The trim search at 27 C and 1.8 V for the corner's process, then the
trimmed slope at both supply ends and both temperature ends with the sample's
own mismatch (one ngspice run for each temperature), and the untrimmed slope
at the run's own supply and temperature (at 0 C when the run lies between
the extremes). Every run covers the four extremes, so a mismatch sample is
judged across supply and temperature too.
"""

import benchlib
from benchlib import measure, spice, trim

SUPPLIES     = (1.7, 1.9)
TEMPERATURES = (0.0, 70.0)


def own_temp(env):
    """The temperature run that also takes the untrimmed slope at the run's own point."""
    return env.temp if env.temp in TEMPERATURES else TEMPERATURES[0]


def slope_deck(env, code, temp):
    """Trimmed slope at both supply ends at one temperature; the untrimmed one at the run's own point."""
    header = spice.header_at(env.header.read_text(), temp=temp, vdd=SUPPLIES[0])
    runs = []
    for vdd in SUPPLIES:
        runs.append(f"alterparam vdd = {vdd}\nreset\n{benchlib.ramp_tran(benchlib.SEARCH_STOP)}\n"
                    f"wrdata trimmed_{vdd:g}v.txt v(ramp_far)")
    runs.append(benchlib.array_check_tran())
    if temp == own_temp(env):
        untrimmed = "\n".join(f"alterparam {name} = {value}"
                              for name, value in trim.bit_params(trim.MID_CODE).items())
        runs.append(f"{untrimmed}\nalterparam vdd = {env.vdd}\nreset\n"
                    f"{benchlib.ramp_tran(benchlib.SEARCH_STOP)}\nwrdata untrimmed.txt v(ramp_far)")
    return f"""ramp slope, {env.corner} at {temp:g} C
{header}
{benchlib.models(env)}
{benchlib.ramp_fixture(code=code)}
.save v(ramp_far) {benchlib.ARRAY_SAVES}
.control
{chr(10).join(runs)}
.endc
.end
"""


def fitted_slope(path):
    rows = measure.read_wrdata(path)
    return measure.slope_fit(rows[:, 0], rows[:, 1], benchlib.SEARCH_LOW, benchlib.SEARCH_HIGH,
                             benchlib.RAMP_START)


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    for temp in TEMPERATURES:
        folder = env.folder / f"at_{temp:g}c"
        log = spice.run(slope_deck(env, code, temp), folder, "slope")
        benchlib.check_array(log, f"slope at {temp:g} C", benchlib.mismatch_on(env))
    spice.print_figure("trim_code", code)
    spice.print_figure("codes_below", code)
    spice.print_figure("codes_above", trim.TRIM_CODES - 1 - code)
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            slope = fitted_slope(env.folder / f"at_{temp:g}c" / f"trimmed_{vdd:g}v.txt")
            spice.print_figure("slope_error_pct", measure.slope_error_pct(slope))
            spice.print_figure("slope_v_per_ms", slope * 1e-3)
    untrimmed = fitted_slope(env.folder / f"at_{own_temp(env):g}c" / "untrimmed.txt")
    spice.print_figure("untrimmed_error_pct", measure.slope_error_pct(untrimmed))


if __name__ == "__main__":
    benchlib.run_bench("ramp_slope", main)
