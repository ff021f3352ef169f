# ==============================================================================
# ramp_inl.py
# Ramp INL and array slope change after trim
# ==============================================================================

import benchlib
from benchlib import measure, spice


# Pulls every pixel about 0.33 V down after auto-zero, so that no comparator
# of the array reaches its crossing before the ramp passes 0.6 V.
UNDECIDED_TX_STEP = -0.55


def inl_deck(env, code):
    header = spice.header_at(env.header.read_text(), temp=env.temp, vdd=env.vdd)
    stop = benchlib.RAMP_START + (benchlib.LEAD_IN + measure.FULL_COUNTS + 8) * measure.COUNT_S
    return f"""ramp INL, {env.corner}
{header}
{benchlib.models(env)}
{benchlib.ramp_fixture(code=code)}
.save v(ramp_far) {benchlib.ARRAY_SAVES}
.control
tran 5n {stop:.4g}
wrdata ramp.txt v(ramp_far)
{benchlib.array_check_tran()}
.endc
.end
"""


def undecided_deck(env, code):
    header = spice.header_at(env.header.read_text(), temp=env.temp, vdd=env.vdd)
    return f"""ramp with an undecided array, {env.corner}
{header}
{benchlib.models(env)}
{benchlib.ramp_fixture(tx_step=UNDECIDED_TX_STEP, code=code)}
.save v(ramp_far) v(cmp) v(cmp_array) {benchlib.ARRAY_SAVES}
.control
{benchlib.ramp_tran(benchlib.SEARCH_STOP)}
wrdata undecided.txt v(ramp_far) v(cmp_array)
{benchlib.array_check_tran()}
.endc
.end
"""


def main():
    env = spice.Environment()
    code, trials = benchlib.trim_search(env, env.folder)
    jobs = {"inl": spice.start(inl_deck(env, code), env.folder, "inl"),
            "undecided": spice.start(undecided_deck(env, code), env.folder, "undecided")}
    for name, job in jobs.items():
        benchlib.check_array(spice.finish(job), name, benchlib.mismatch_on(env))

    rows = measure.read_wrdata(env.folder / "ramp.txt")
    start = benchlib.RAMP_START + benchlib.LEAD_IN * measure.COUNT_S
    levels = measure.sample_counts(rows[:, 0], rows[:, 1], start, measure.FULL_COUNTS)
    decided = measure.slope_fit(rows[:, 0], rows[:, 1], benchlib.SEARCH_LOW, benchlib.SEARCH_HIGH,
                               benchlib.RAMP_START)

    # the array must not have decided anywhere in the fitted span
    rows = measure.read_wrdata(env.folder / "undecided.txt", columns=4)
    undecided = measure.slope_fit(rows[:, 0], rows[:, 1], benchlib.SEARCH_LOW, benchlib.SEARCH_HIGH,
                               benchlib.RAMP_START)
    t_high = measure.crossing_time(rows[:, 0], rows[:, 1], benchlib.SEARCH_HIGH, benchlib.RAMP_START)
    span = (rows[:, 0] >= benchlib.RAMP_START) & (rows[:, 0] <= t_high)
    if rows[span, 3].max() > 0.5 * env.vdd:
        raise spice.SimulationError("the array decided inside the undecided span")

    spice.print_figure("trim_code", code)
    spice.print_figure("span_mv", 1e3 * (levels[-1] - levels[0]))
    spice.print_figure("inl_lsb", measure.best_fit_inl(levels))
    spice.print_figure("slope_decided_v_per_ms", decided * 1e-3)
    spice.print_figure("slope_undecided_v_per_ms", undecided * 1e-3)
    spice.print_figure("slope_change_pct", 100.0 * (decided / undecided - 1.0))


if __name__ == "__main__":
    benchlib.run_bench("ramp_inl", main)
