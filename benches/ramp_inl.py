# ==============================================================================
# ramp_inl.py
# Ramp INL over the full span after trim
# ==============================================================================


import benchlib
from benchlib import measure, spice

LEAD_IN = 16


def inl_deck(env, code):
    header = spice.header_at(env.header.read_text(), temp=env.temp, vdd=env.vdd)
    stop = benchlib.RAMP_START + (LEAD_IN + measure.FULL_COUNTS + 8) * measure.COUNT_S
    return f"""ramp INL, {env.corner}
{header}
{benchlib.models(env)}
{benchlib.trim_pins(code)}
{benchlib.ramp_fixture()}
.save v(ramp_far)
.control
tran 2n {stop:.4g}
wrdata ramp.txt v(ramp_far)
.endc
.end
"""


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    spice.run(inl_deck(env, code), env.folder, "inl")
    rows = measure.read_wrdata(env.folder / "ramp.txt")
    start = benchlib.RAMP_START + LEAD_IN * measure.COUNT_S
    levels = measure.sample_counts(rows[:, 0], rows[:, 1], start, measure.FULL_COUNTS)
    spice.print_figure("trim_code", code)
    spice.print_figure("span_mv", 1e3 * (levels[-1] - levels[0]))
    spice.print_figure("inl_lsb", measure.best_fit_inl(levels))


if __name__ == "__main__":
    benchlib.run_bench("ramp_inl", main)
