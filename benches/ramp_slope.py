# ==============================================================================
# ramp_slope.py
# Trimmed and untrimmed ramp slope at a corner
# ==============================================================================


import benchlib
from benchlib import measure, spice, trim


def slope_deck(env, code):
    header = spice.header_at(env.header.read_text(), temp=env.temp, vdd=env.vdd)
    untrimmed = trim.bit_params(trim.MID_CODE)
    restore = "\n".join(f"alterparam {name} = {value}" for name, value in untrimmed.items())
    return f"""ramp slope, {env.corner} at {env.temp:g} C and {env.vdd:g} V
{header}
{benchlib.models(env)}
{benchlib.trim_pins(code)}
{benchlib.ramp_fixture()}
.save v(ramp_far)
.control
tran 5n {benchlib.SEARCH_STOP:.4g}
wrdata trimmed.txt v(ramp_far)
{restore}
reset
tran 5n {benchlib.SEARCH_STOP:.4g}
wrdata untrimmed.txt v(ramp_far)
.endc
.end
"""


def fitted_slope(path):
    rows = measure.read_wrdata(path)
    return measure.slope_fit(rows[:, 0], rows[:, 1], benchlib.SEARCH_LOW, benchlib.SEARCH_HIGH)


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    spice.run(slope_deck(env, code), env.folder, "slope")
    trimmed   = fitted_slope(env.folder / "trimmed.txt")
    untrimmed = fitted_slope(env.folder / "untrimmed.txt")
    spice.print_figure("trim_code", code)
    spice.print_figure("slope_v_per_ms", trimmed * 1e-3)
    spice.print_figure("slope_error_pct", measure.slope_error_pct(trimmed))
    spice.print_figure("untrimmed_error_pct", measure.slope_error_pct(untrimmed))


if __name__ == "__main__":
    benchlib.run_bench("ramp_slope", main)
