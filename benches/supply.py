# ==============================================================================
# supply.py
# Code shift per mV of column supply step
# ==============================================================================

import benchlib
import conversion
from benchlib import spice

STEP_V     = 1e-3
STEP_COUNT = conversion.TRANSFER_COUNT + 25     # inside the transfer, between the decisions
STEP_EDGE  = 10e-9


def column_source(step):
    at = conversion.count_time(STEP_COUNT, cycle=conversion.WARM_UP)
    return (f"PWL(0 {{vdd}} {at:.6g} {{vdd}} {at + STEP_EDGE:.6g} {{vdd + {step:g}}})"
            if step else "{vdd}")


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    conversion.compile_logic(env)

    runs = {"plain": 0.0, "stepped": STEP_V}
    windows = (0,) * (conversion.WARM_UP + 1)
    decks = {name: conversion.column_deck(env, code, (0,) * len(windows), (0,) * len(windows), windows,
                                          column_source=column_source(step),
                                          control=conversion.waveform_control(windows))
             for name, step in runs.items()}
    logs = conversion.run_all(decks, env.folder)

    counts = {}
    for name in runs:
        benchlib.check_array(logs[name], name, benchlib.mismatch_on(env))
        (cycle,) = conversion.analyse(env.folder / name, logs[name], windows, env.vdd,
                                      first=conversion.WARM_UP)
        if cycle["overflow"]:
            raise spice.SimulationError(f"{name}: a window overflowed")
        counts[name] = cycle["edge_counts"]

    shift = counts["stepped"] - counts["plain"]
    spice.print_figure("supply_lsb_per_mv", shift / (1e3 * STEP_V))
    spice.print_figure("supply_step_mv", 1e3 * STEP_V)
    spice.print_figure("dark_edge_counts", counts["plain"])


if __name__ == "__main__":
    benchlib.run_bench("supply", main)
